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
L 4 -80 160 80 160 {}
L 4 -80 -20 -80 160 {}
L 4 80 -20 80 160 {}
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
B 5 -102.5 117 -97.5 123 {name=en dir=in}
T {en} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137 -97.5 143 {name=en_b dir=inout}
T {en_b} -75 134 0 0 0.15 0.15 {}
T {@symname} -60 165 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
