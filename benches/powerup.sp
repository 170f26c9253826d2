* partrack-lna start-up: slow supply ramp from zero, no RF

.include spice/coil.spice
.include spice/lna.spice

* 10 us supply ramp and bondwires
vsupply supply 0 pwl(0 0 10u {vdd})
lbond_vdd supply bond_vdd 1n
rbond_vdd bond_vdd vdd 0.1
lbond_vss vss bond_vss 1n
rbond_vss bond_vss 0 0.1

rsource rfin 0 50
cpad_in rfin 0 100f
rload rfout 0 50
cpad_out rfout 0 100f

* default trim codes, 4 and 4
xdut rfin rfout vdd vss 0 vss vss vdd vss vss vdd lna

.control
* every node starts at zero
tran 10n 20u 0 20n uic
meas tran isupply avg i(vsupply) from=19u to=20u
let psupply_vec = -i(vsupply) * v(supply)
meas tran psupply avg psupply_vec from=19u to=20u
let idd_ma = -isupply * 1e3
let power_mw = psupply * 1e3
print idd_ma power_mw
.endc

.end
