* Supply and ground bondwires to the board, shared by every bench
* The bench drives the node supply.

lbond_vdd supply bond_vdd 1n
rbond_vdd bond_vdd vdd 0.1
lbond_vss vss bond_vss 1n
rbond_vss bond_vss 0 0.1
