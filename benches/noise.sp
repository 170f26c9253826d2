* partrack-lna noise figure at 2.44 GHz

.include spice/coil.spice
.include spice/lna.spice

* supply and ground bondwires
vsupply supply 0 {vdd}
lbond_vdd supply bond_vdd 1n
rbond_vdd bond_vdd vdd 0.1
lbond_vss vss bond_vss 1n
rbond_vss bond_vss 0 0.1

* noiseless source and load, so inoise holds the amplifier's own noise only
vsource source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
cpad_in rfin 0 100f
rload rfout 0 50 noisy=0
cpad_out rfout 0 100f

* default trim codes, 4 and 4
xdut rfin rfout vdd vss 0 vss vss vdd vss vss vdd lna

.control
noise v(rfout) vsource lin 1 2.44e9 2.44e9
setplot noise1
set numdgt=15
wrdata noise.txt inoise_spectrum
.endc

.end
