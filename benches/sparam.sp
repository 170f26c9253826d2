* partrack-lna S-parameters, Q_s and operating point

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply
vsupply supply 0 {vdd}

* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let vds_m1 = v(xdut.xcore.d1) - v(xdut.src)
let vgs_m1 = v(xdut.xcore.gate) - v(xdut.src)
print vds_m1 vgs_m1

* the port's source has 50 ohm inside it, so its open-circuit voltage is the ac magnitude of 1
ac lin 1 2.44e9 2.44e9
let qs = mag(v(xdut.xcore.gate) - v(xdut.src))
print qs

set numdgt=15
sp lin 2000 1e7 2e10
wrdata sparam_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 168 2.4e9 2.4835e9
wrdata sparam_band.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
