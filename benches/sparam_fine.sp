* partrack-lna S-parameters from 4 to 8 GHz on a 1 MHz grid, for the stability record

.include spice/coil.spice
.include spice/lna.spice
.include benches/package.spice

* supply
vsupply supply 0 {vdd}

* ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set numdgt=15
sp lin 4001 4e9 8e9
wrdata sparam_fine.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
