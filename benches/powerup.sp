* partrack-lna start-up: slow supply ramp from zero, no RF

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* 10 us supply ramp
vsupply supply 0 pwl(0 0 10u {vdd})

rsource rfin 0 50
rload rfout 0 50

.control
* every node starts at zero
tran 10n 20u 0 20n uic
meas tran isupply avg i(vsupply) from=19u to=20u
let psupply_vec = -i(vsupply) * v(supply)
meas tran psupply avg psupply_vec from=19u to=20u
let idd_ma = -isupply * 1e3
let power_mw = psupply * 1e3
* power-down leaves leakage only, so the current is printed in uA as well
let idd_ua = -isupply * 1e6
print idd_ma power_mw idd_ua
.endc

.end
