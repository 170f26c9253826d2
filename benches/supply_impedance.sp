* partrack-lna impedance between the chip's vdd and vss, bondwires and LNA in place

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply, an AC short at the board
vsupply supply 0 {vdd}

* RF ports
rsource rfin 0 50
rload rfout 0 50

* 1 A into the chip's vdd and out of its vss, so the voltage between them reads in ohm
iprobe vss vdd dc 0 ac 1

.control
ac dec 100 1e6 2e10
let z = mag(v(vdd) - v(vss))
set numdgt=15
wrdata supply_impedance.txt z

meas ac peak max z
meas ac peak_at max_at z
meas ac z_1mhz_ohm find z at=1e6
meas ac z_10mhz_ohm find z at=1e7
meas ac z_100mhz_ohm find z at=1e8
meas ac z_1ghz_ohm find z at=1e9
meas ac z_2g44_ohm find z at=2.44e9
meas ac z_5ghz_ohm find z at=5e9

* meas prints the peak with its frequency on one line and keeps 7 digits, so it is printed
* again under its own name
let z_peak_ohm = vecmax(z)
let f_peak_mhz = peak_at / 1e6
print z_peak_ohm f_peak_mhz
.endc

.end
