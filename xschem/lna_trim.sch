v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank trim: binary MIM bank to ground, code 4 by default} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=tank}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p3 lab=tank_trim0}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=tank_trim1}
C {ipin.sym} -300 -140 0 0 {name=p5 lab=tank_trim2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=3.75 L=3.75 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot0}
T {unit, 30 fF, about 0.7% of the tank frequency} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MT0
L=0.15
W=5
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
C {lab_pin.sym} 20 120 0 0 {name=l3 lab=bot0}
C {lab_pin.sym} -20 150 0 0 {name=l4 lab=tank_trim0}
C {lab_pin.sym} 20 180 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l6 lab=vss}
T {switch Q near 15 with its capacitor} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.75 L=3.75 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=tank}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=bot1}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MT1
L=0.15
W=10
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
C {lab_pin.sym} 420 120 0 0 {name=l9 lab=bot1}
C {lab_pin.sym} 380 150 0 0 {name=l10 lab=tank_trim1}
C {lab_pin.sym} 420 180 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.75 L=3.75 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=tank}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=bot2}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MT2
L=0.15
W=20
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
C {lab_pin.sym} 820 120 0 0 {name=l15 lab=bot2}
C {lab_pin.sym} 780 150 0 0 {name=l16 lab=tank_trim2}
C {lab_pin.sym} 820 180 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 820 150 0 0 {name=l18 lab=vss}
T {Wire loads, simulation only} 0 300 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=Cw1 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 0 370 0 0 {name=l19 lab=tank}
C {lab_pin.sym} 0 430 0 0 {name=l20 lab=vss}
T {tank bus across the bank} 20 390 0 0 0.2 0.2 {}
