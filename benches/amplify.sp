* partrack-lna from power-up: supply ramp from zero, then a -30 dBm tone at 2.44 GHz

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply ramp
vsupply supply 0 pwl(0 0 200n {vdd})

* tone from 1.5 us, once the gate feed (51 kohm into the DC block, about 0.2 us) has settled
vtone tone 0 dc 0 sin(0 0.02 2.44e9 1.5u)
rsource tone rfin 50
rload rfout 0 50

.control
* every node starts at zero
tran 5p 1.56u 0 5p uic
linearize v(rfout)
set numdgt=15
wrdata amplify.txt v(rfout)
.endc

.end
