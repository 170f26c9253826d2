* lna_core alone: slow supply ramp from zero, trims at code 4

.include benches/supply_bonds.spice

* 10 us supply ramp
vsupply supply 0 pwl(0 0 10u {vdd})

* L_d with its Q-10 loss, and the de-Q resistor
ld vdd ld_mid 5.02n
rld ld_mid tank 7.7
rtank vdd tank 1.2k

* L_s with its downbonds, and the source resistance at the input
ls src ls_mid 0.75n
rls ls_mid 0 1.15
rsource in 0 50

* trims at code 4, enabled, in the mode that hg gives
.param hg=0
vhg hg vss {vdd * hg}
xcore in src tank vdd vss vss vss vdd vss vss vdd hg vdd lna_core

.control
* every node starts at zero
tran 10n 20u 0 20n uic
meas tran isupply avg i(vsupply) from=19u to=20u
let core_ma = -isupply * 1e3
print core_ma
.endc

.end
