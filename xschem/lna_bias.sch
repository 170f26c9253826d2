v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias: beta multiplier on replicas of eight M1 fingers, and the cascode bias} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=nbias}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=pbias}
C {iopin.sym} -300 -220 0 0 {name=p9 lab=vcas}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=bias_trim0}
C {ipin.sym} -300 -60 0 0 {name=p7 lab=bias_trim1}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=bias_trim2}
C {ipin.sym} -300 20 0 0 {name=p10 lab=hg}
C {ipin.sym} -300 60 0 0 {name=p11 lab=en}
C {ipin.sym} -300 100 0 0 {name=p12 lab=en_b}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
L=2
W=1536
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l103 lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=vdd}
T {mirror into the replica stack, low threshold for headroom at 1.7 V} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2
L=2
W=1536
nf=64
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 420 30 0 0 {name=l107 lab=pbias}
C {lab_pin.sym} 420 0 0 0 {name=l108 lab=vdd}
T {mirror diode, same as MP1} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP3
L=2
W=384
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l110 lab=pbias}
C {lab_pin.sym} 820 30 0 0 {name=l111 lab=vcas}
C {lab_pin.sym} 820 0 0 0 {name=l112 lab=vdd}
T {a quarter of the unit current into the cascode bias, so vcas rises with nbias at a kick} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MAC
L=0.15
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l113 lab=nbias}
C {lab_pin.sym} -20 160 0 0 {name=l114 lab=vcas}
C {lab_pin.sym} 20 190 0 0 {name=l115 lab=ad}
C {lab_pin.sym} 20 160 0 0 {name=l116 lab=vss}
T {replica of eight M2 fingers, so MA sees M1's drain-source voltage} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MA
L=0.15
W=20
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l117 lab=ad}
C {lab_pin.sym} -20 300 0 0 {name=l118 lab=nbias}
C {lab_pin.sym} 20 330 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l120 lab=vss}
T {replica of eight fingers of M1, which mirrors it 2.5 to 1; four times the old area halves the mismatch} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MBC
L=0.15
W=80
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l121 lab=pbias}
C {lab_pin.sym} 380 160 0 0 {name=l122 lab=vcas}
C {lab_pin.sym} 420 190 0 0 {name=l123 lab=bc}
C {lab_pin.sym} 420 160 0 0 {name=l124 lab=vss}
T {cascode, so MB's drain no longer follows vdd} 460 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MB
L=0.15
W=80
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l125 lab=bc}
C {lab_pin.sym} 380 300 0 0 {name=l126 lab=nbias}
C {lab_pin.sym} 420 330 0 0 {name=l127 lab=rb}
C {lab_pin.sym} 420 300 0 0 {name=l128 lab=vss}
T {K = 4, gm of MA = 2 (1 - 1/sqrt K) / Rb in square law} 460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MCC
L=0.15
W=10
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l129 lab=vcas}
C {lab_pin.sym} 780 200 0 0 {name=l130 lab=vcas}
C {lab_pin.sym} 820 230 0 0 {name=l131 lab=cx}
C {lab_pin.sym} 820 200 0 0 {name=l132 lab=vss}
T {two M2 fingers at M2's current density} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 400 0 0 {name=RC W=2 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 0 {name=l133 lab=cx}
C {lab_pin.sym} 800 430 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l135 lab=vss}
T {the same poly as Rb, so M1's drain-source voltage follows its overdrive} 820 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 460 0 0 {name=Rmain W=22.92 L=9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 430 0 0 {name=l136 lab=rb}
C {lab_pin.sym} 400 490 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 380 460 0 0 {name=l138 lab=vss}
T {Rb body, about 150 ohm, wide to keep its head resistance small} 420 450 0 0 0.2 0.2 {}
T {Rb trim: each code step adds about 5% of Rb's conductance, code 4 by default} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=R2 W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l20 lab=rb}
C {lab_pin.sym} 0 670 0 0 {name=l21 lab=tap2}
C {lab_pin.sym} -20 640 0 0 {name=l22 lab=vss}
T {bit 2, one 580 ohm unit} 20 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MS2
L=0.15
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l23 lab=tap2}
C {lab_pin.sym} -20 780 0 0 {name=l24 lab=bias_trim2}
C {lab_pin.sym} 20 810 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l26 lab=vss}
T {switch, 21 to 33 ohm on, 4 to 5.5% of its arm over the corners} 60 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 640 0 0 {name=R1A W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 610 0 0 {name=l27 lab=rb}
C {lab_pin.sym} 400 670 0 0 {name=l28 lab=mid1}
C {lab_pin.sym} 380 640 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 760 0 0 {name=R1B W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 730 0 0 {name=l30 lab=mid1}
C {lab_pin.sym} 400 790 0 0 {name=l31 lab=tap1}
C {lab_pin.sym} 380 760 0 0 {name=l32 lab=vss}
T {bit 1, two units in series} 420 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MS1
L=0.15
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l33 lab=tap1}
C {lab_pin.sym} 380 900 0 0 {name=l34 lab=bias_trim1}
C {lab_pin.sym} 420 930 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 640 0 0 {name=R0A W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 610 0 0 {name=l37 lab=rb}
C {lab_pin.sym} 800 670 0 0 {name=l38 lab=mid0a}
C {lab_pin.sym} 780 640 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 760 0 0 {name=R0B W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 730 0 0 {name=l40 lab=mid0a}
C {lab_pin.sym} 800 790 0 0 {name=l41 lab=mid0b}
C {lab_pin.sym} 780 760 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 880 0 0 {name=R0C W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 850 0 0 {name=l43 lab=mid0b}
C {lab_pin.sym} 800 910 0 0 {name=l44 lab=mid0c}
C {lab_pin.sym} 780 880 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R0D W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 0 0 {name=l46 lab=mid0c}
C {lab_pin.sym} 800 1030 0 0 {name=l47 lab=tap0}
C {lab_pin.sym} 780 1000 0 0 {name=l48 lab=vss}
T {bit 0, four units in series} 820 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1140 0 0 {name=MS0
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1110 0 0 {name=l49 lab=tap0}
C {lab_pin.sym} 780 1140 0 0 {name=l50 lab=bias_trim0}
C {lab_pin.sym} 820 1170 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 1140 0 0 {name=l52 lab=vss}
T {Decoupling} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1200 -30 0 0 {name=l53 lab=nbias}
C {lab_pin.sym} 1200 30 0 0 {name=l54 lab=vss}
T {1.8 pF on nbias: the RF return of the gate feed, and it holds the dead state at power-up} 1220 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1200 170 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1200 230 0 0 {name=l56 lab=pbias}
T {0.8 pF from vdd, so pbias follows the supply ramp and the mirror stays off} 1220 180 0 0 0.2 0.2 {}
T {High gain: one more arm on Rb} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1420 0 0 {name=RH W=5.64 L=8.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1390 0 0 {name=lha lab=rb}
C {lab_pin.sym} 0 1450 0 0 {name=lhb lab=taph}
C {lab_pin.sym} -20 1420 0 0 {name=lhc lab=vss}
T {fourth arm, the unit of bit 2: Rb falls by a sixth and M1's current rises about 1.5 times} 20 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MSH
L=0.15
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=lsht lab=taph}
C {lab_pin.sym} -20 1560 0 0 {name=lshg lab=hg}
C {lab_pin.sym} 20 1590 0 0 {name=lshs lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=lshb lab=vss}
T {switch as bit 2's} 60 1550 0 0 0.2 0.2 {}
T {Power-down: pbias to vdd, nbias and vcas to vss} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=MPOFF
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=lpot lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=lpog lab=en}
C {lab_pin.sym} 20 1850 0 0 {name=lpos lab=pbias}
C {lab_pin.sym} 20 1820 0 0 {name=lpob lab=vdd}
T {turns the whole PMOS mirror off; small, since it only holds pbias at vdd once en falls} 60 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1820 0 0 {name=MNOFF
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=lnot lab=nbias}
C {lab_pin.sym} 380 1820 0 0 {name=lnog lab=en_b}
C {lab_pin.sym} 420 1850 0 0 {name=lnos lab=vss}
C {lab_pin.sym} 420 1820 0 0 {name=lnob lab=vss}
T {M1, MA and MB off; the gate follows through Rfeed; near minimum, it holds a node with no current} 460 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1820 0 0 {name=MCOFF
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 820 1790 0 0 {name=lcot lab=vcas}
C {lab_pin.sym} 780 1820 0 0 {name=lcog lab=en_b}
C {lab_pin.sym} 820 1850 0 0 {name=lcos lab=vss}
C {lab_pin.sym} 820 1820 0 0 {name=lcob lab=vss}
T {cascodes off, near minimum for the same reason} 860 1810 0 0 0.2 0.2 {}
T {Wire loads from the extracted core, simulation only} 1200 400 0 0 0.3 0.3 {}
C {capa.sym} 1200 500 0 0 {name=Cw1 m=1 value=111f lvs_ignore=open}
C {lab_pin.sym} 1200 470 0 0 {name=lw0a lab=nbias}
C {lab_pin.sym} 1200 530 0 0 {name=lw0b lab=vss}
T {nbias bus and risers over the substrate} 1220 490 0 0 0.2 0.2 {}
C {capa.sym} 1500 500 0 0 {name=Cw2 m=1 value=138f lvs_ignore=open}
C {lab_pin.sym} 1500 470 0 0 {name=lw1a lab=nbias}
C {lab_pin.sym} 1500 530 0 0 {name=lw1b lab=pbias}
T {MP1 drain stripes beside the mirror gates} 1520 490 0 0 0.2 0.2 {}
C {capa.sym} 1800 500 0 0 {name=Cw3 m=1 value=125f lvs_ignore=open}
C {lab_pin.sym} 1800 470 0 0 {name=lw2a lab=nbias}
C {lab_pin.sym} 1800 530 0 0 {name=lw2b lab=vdd}
T {MP1 drain stripes beside its vdd stripes} 1820 490 0 0 0.2 0.2 {}
C {capa.sym} 2100 500 0 0 {name=Cw4 m=1 value=555f lvs_ignore=open}
C {lab_pin.sym} 2100 470 0 0 {name=lw3a lab=pbias}
C {lab_pin.sym} 2100 530 0 0 {name=lw3b lab=vdd}
T {mirror gates beside their vdd stripes and under the vdd bar} 2120 490 0 0 0.2 0.2 {}
C {capa.sym} 1200 700 0 0 {name=Cw5 m=1 value=46f lvs_ignore=open}
C {lab_pin.sym} 1200 670 0 0 {name=lw4a lab=pbias}
C {lab_pin.sym} 1200 730 0 0 {name=lw4b lab=vss}
T {pbias bus and the feed of CP over the substrate} 1220 690 0 0 0.2 0.2 {}
C {capa.sym} 1500 700 0 0 {name=Cw6 m=1 value=211f lvs_ignore=open}
C {lab_pin.sym} 1500 670 0 0 {name=lw5a lab=vcas}
C {lab_pin.sym} 1500 730 0 0 {name=lw5b lab=vss}
T {m5 strap of CV over its bottom plates, and the vcas plate} 1520 690 0 0 0.2 0.2 {}
C {capa.sym} 1800 700 0 0 {name=Cw7 m=1 value=11.6f lvs_ignore=open}
C {lab_pin.sym} 1800 670 0 0 {name=lw6a lab=vcas}
C {lab_pin.sym} 1800 730 0 0 {name=lw6b lab=pbias}
T {MP3 and MBC drains beside their gates} 1820 690 0 0 0.2 0.2 {}
C {capa.sym} 2100 700 0 0 {name=Cw8 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 2100 670 0 0 {name=lw7a lab=vcas}
C {lab_pin.sym} 2100 730 0 0 {name=lw7b lab=nbias}
T {MAC drains beside their gates, and the neighbouring buses} 2120 690 0 0 0.2 0.2 {}
C {capa.sym} 1200 900 0 0 {name=Cw9 m=1 value=8.3f lvs_ignore=open}
C {lab_pin.sym} 1200 870 0 0 {name=lw8a lab=vcas}
C {lab_pin.sym} 1200 930 0 0 {name=lw8b lab=vdd}
T {MP3 drain stripes beside its vdd stripes} 1220 890 0 0 0.2 0.2 {}
C {capa.sym} 1500 900 0 0 {name=Cw10 m=1 value=22f lvs_ignore=open}
C {lab_pin.sym} 1500 870 0 0 {name=lw9a lab=rb}
C {lab_pin.sym} 1500 930 0 0 {name=lw9b lab=vss}
T {Rb heads and their bus over the substrate} 1520 890 0 0 0.2 0.2 {}
C {capa.sym} 1200 1100 0 0 {name=Cw11 m=1 value=4.9f lvs_ignore=open}
C {lab_pin.sym} 1200 1070 0 0 {name=lw11a lab=hg}
C {lab_pin.sym} 1200 1130 0 0 {name=lw11b lab=vss}
T {hg line up to the gate of MSH} 1220 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 1600 -30 0 0 {name=l139 lab=vcas}
C {lab_pin.sym} 1600 30 0 0 {name=l140 lab=vss}
T {3.6 pF, the RF ground of the cascode gate} 1620 -20 0 0 0.2 0.2 {}
