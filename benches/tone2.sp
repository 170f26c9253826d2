* partrack-lna two-tone intermodulation, -30 dBm per tone at 2.440 and 2.460 GHz

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply
vsupply supply 0 {vdd}

* two tones of 20 mV open circuit each behind 50 ohm, -30 dBm available
vtone1 tone1 0 dc 0 sin(0 0.02 2.44e9)
vtone2 tone2 tone1 dc 0 sin(0 0.02 2.46e9)
rsource tone2 rfin 50
rload rfout 0 50

.control
* from the operating point; the measurement skips the first 10 ns, where the tones build up
tran 5p 60n 0 5p
linearize v(rfout)
set numdgt=15
wrdata tone2.txt v(rfout)
.endc

.end
