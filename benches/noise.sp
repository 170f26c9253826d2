* partrack-lna noise figure at 2.44 GHz

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply
vsupply supply 0 {vdd}

* noiseless source and load, so inoise holds the amplifier's own noise only
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
* 1.64 to 3.24 GHz in 10 MHz steps, for the curve; the figure is read at 2.44 GHz
noise v(rfout) vsource lin 161 1.64e9 3.24e9
setplot noise1
set numdgt=15
wrdata noise.txt inoise_spectrum
.endc

.end
