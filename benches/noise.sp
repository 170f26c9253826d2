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
noise v(rfout) vsource lin 1 2.44e9 2.44e9
setplot noise1
set numdgt=15
wrdata noise.txt inoise_spectrum
.endc

.end
