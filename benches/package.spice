* Package and board around the LNA, shared by every bench
* The bench defines the supply node's source, drives rfin and loads rfout.

* supply and ground bondwires
lbond_vdd supply bond_vdd 1n
rbond_vdd bond_vdd vdd 0.1
lbond_vss vss bond_vss 1n
rbond_vss bond_vss 0 0.1

* pad and ESD estimates
cpad_in rfin 0 100f
cpad_out rfout 0 100f

* default trim codes, 4 and 4
xdut rfin rfout vdd vss 0 vss vss vdd vss vss vdd lna
