* Package and board around the LNA, shared by every bench
* The bench defines the supply node's source, drives rfin and loads rfout.

* supply and ground bondwires
.include benches/supply_bonds.spice

* vss_rf's two downbonds to the exposed paddle, the last 0.65 nH of L_s: 1 nH each at Q 10,
* coupled by k 0.3 as two bonds side by side
lbond_rf1 vss_rf bond_rf1 1n
rbond_rf1 bond_rf1 0 1.53
lbond_rf2 vss_rf bond_rf2 1n
rbond_rf2 bond_rf2 0 1.53
kbond_rf lbond_rf1 lbond_rf2 0.3

* the tap's ground bond
lbond_tap vss_tap bond_tap 1n
rbond_tap bond_tap 0 0.1

* trim pins, driven by logic on the chip's vss; codes 4 and 4 unless a sweep sets them
.param tank_code=4 bias_code=4
vtank_trim0 tank_trim0 vss {vdd * (tank_code - 2 * floor(tank_code / 2))}
vtank_trim1 tank_trim1 vss {vdd * (floor(tank_code / 2) - 2 * floor(tank_code / 4))}
vtank_trim2 tank_trim2 vss {vdd * floor(tank_code / 4)}
vbias_trim0 bias_trim0 vss {vdd * (bias_code - 2 * floor(bias_code / 2))}
vbias_trim1 bias_trim1 vss {vdd * (floor(bias_code / 2) - 2 * floor(bias_code / 4))}
vbias_trim2 bias_trim2 vss {vdd * floor(bias_code / 4)}

* mode pins, static at hg and en; a mode bench moves hg at hg_at and back at hg_back,
* or en at en_at, with 1 ns edges
.param hg=0 en=1 hg_at=1 hg_back=2 en_at=1
vhg hg vss pwl(0 {vdd * hg} {hg_at} {vdd * hg} {hg_at + 1n} {vdd * (1 - hg)}
+ {hg_back} {vdd * (1 - hg)} {hg_back + 1n} {vdd * hg})
ven en vss pwl(0 {vdd * en} {en_at} {vdd * en} {en_at + 1n} {vdd * (1 - en)})

xdut rfin rfout vdd vss vss_rf vss_tap tank_trim0 tank_trim1 tank_trim2
+ bias_trim0 bias_trim1 bias_trim2 hg en lna
