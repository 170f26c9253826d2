v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
generator="written by xschem/make_symbol.tcl (make symbols), edit that, not this file"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17 -97.5 23 {name=nbias dir=inout}
T {nbias} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37 -97.5 43 {name=pbias dir=inout}
T {pbias} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57 -97.5 63 {name=vcas dir=inout}
T {vcas} -75 54 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77 -97.5 83 {name=vdd dir=inout}
T {vdd} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97 -97.5 103 {name=vss dir=inout}
T {vss} -75 94 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117 -97.5 123 {name=bias_trim0 dir=in}
T {bias_trim0} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137 -97.5 143 {name=bias_trim1 dir=in}
T {bias_trim1} -75 134 0 0 0.15 0.15 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157 -97.5 163 {name=bias_trim2 dir=in}
T {bias_trim2} -75 154 0 0 0.15 0.15 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177 -97.5 183 {name=hg dir=in}
T {hg} -75 174 0 0 0.15 0.15 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197 -97.5 203 {name=en dir=in}
T {en} -75 194 0 0 0.15 0.15 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217 -97.5 223 {name=en_b dir=in}
T {en_b} -75 214 0 0 0.15 0.15 {}
T {@symname} -60 245 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
