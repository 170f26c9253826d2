* partrack-lna mode pins: wake from power-down, then high gain and back, no RF

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* powered down at normal gain from the start, then 3 us or more for each step to settle
.param hg=0 en=0 en_at=0.5u hg_at=4u hg_back=7u

* supply
vsupply supply 0 {vdd}

rsource rfin 0 50
rload rfout 0 50

.control
tran 5n 10u 0 5n
linearize v(xdut.xcore.gate) i(vsupply) v(hg) v(en)
set numdgt=15
wrdata settle_gate.txt v(xdut.xcore.gate)
wrdata settle_supply.txt i(vsupply)
wrdata settle_hg.txt v(hg)
wrdata settle_en.txt v(en)
.endc

.end
