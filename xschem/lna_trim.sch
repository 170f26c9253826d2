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
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tank}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot0}
T {unit, about 10 fF, near 0.6% of the tank frequency a step} 20 -20 0 0 0.2 0.2 {}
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
T {switch Q 17 at code 7 at ff_hot_rchigh, 28 at tt} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=2 spiceprefix=X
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=4 spiceprefix=X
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
T {Wire loads from the extracted core, simulation only} 0 300 0 0 0.3 0.3 {}
C {capa.sym} 0 400 0 0 {name=Cw1 m=1 value=3.5f lvs_ignore=open}
C {lab_pin.sym} 0 370 0 0 {name=lw0a lab=tank}
C {lab_pin.sym} 0 430 0 0 {name=lw0b lab=bot2}
T {tank bus over the bit-2 bottom plates} 20 390 0 0 0.2 0.2 {}
C {capa.sym} 300 400 0 0 {name=Cw2 m=1 value=1.8f lvs_ignore=open}
C {lab_pin.sym} 300 370 0 0 {name=lw1a lab=tank}
C {lab_pin.sym} 300 430 0 0 {name=lw1b lab=bot1}
T {} 320 390 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=Cw3 m=1 value=0.8f lvs_ignore=open}
C {lab_pin.sym} 600 370 0 0 {name=lw2a lab=tank}
C {lab_pin.sym} 600 430 0 0 {name=lw2b lab=bot0}
T {} 620 390 0 0 0.2 0.2 {}
C {capa.sym} 900 400 0 0 {name=Cw4 m=1 value=6.3f lvs_ignore=open}
C {lab_pin.sym} 900 370 0 0 {name=lw3a lab=bot2}
C {lab_pin.sym} 900 430 0 0 {name=lw3b lab=vss}
T {bottom plates and switch drains} 920 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw5 m=1 value=3.6f lvs_ignore=open}
C {lab_pin.sym} 0 570 0 0 {name=lw4a lab=bot1}
C {lab_pin.sym} 0 630 0 0 {name=lw4b lab=vss}
T {} 20 590 0 0 0.2 0.2 {}
C {capa.sym} 300 600 0 0 {name=Cw6 m=1 value=3.3f lvs_ignore=open}
C {lab_pin.sym} 300 570 0 0 {name=lw5a lab=bot0}
C {lab_pin.sym} 300 630 0 0 {name=lw5b lab=vss}
T {} 320 590 0 0 0.2 0.2 {}
