* lna_load alone: conductance at its tank port at 2.44 GHz, rfout unloaded

.include benches/supply_bonds.spice

* supply
vsupply supply 0 {vdd}

* the tap's ground bond, as in package.spice
lbond_tap vss_tap bond_tap 1n
rbond_tap bond_tap 0 0.1

* output pad only; 10 Mohm gives the tap's floating node a DC path and moves the reading
* by under 0.1%
cpad_out rfout vss 100f
rdc rfout vss 10meg

* gain mode pin, driven on the chip's vss as in package.spice
.param hg=0
vhg hg vss {hg * vdd}

* The probe holds the tank at vdd and drives it with 1 V of AC from ground, so its own current
* is the admittance. An inductor feeding the DC would add its own susceptance to the reading.
vprobe tank 0 dc {vdd} ac 1

xload tank rfout vdd vss vss_tap hg lna_load

.control
ac lin 1 2.44e9 2.44e9
let load_g_ms = real(-i(vprobe) / v(tank)) * 1e3
print load_g_ms
.endc

.end
