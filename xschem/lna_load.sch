v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tuned load: de-Q resistor and capacitive tap to 50 ohm} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=tank}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=rfout}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=vss}
C {iopin.sym} -300 -140 0 0 {name=p6 lab=vss_tap}
C {ipin.sym} -300 -100 0 0 {name=p5 lab=hg}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=Rdeq W=1 L=24 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=dq}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tank}
T {de-Q, 1.22 kohm at tt (0.99 to 1.48 over the corners): normal mode's gain with the 5 nH coil} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MDQ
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=ldqt lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=ldqg lab=hg}
C {lab_pin.sym} 20 -120 0 0 {name=ldqs lab=dq}
C {lab_pin.sym} 20 -150 0 0 {name=ldqb lab=vdd}
T {de-Q switch, 170 to 220 ohm on, 11 to 16% of its branch; open in high gain} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=Ca model=cap_mim_m3_1 W=15.25 L=15.25 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=tank}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=rfout}
T {series tap, 0.47 pF, also the output DC block; with Cb it puts the tap near the geometric mean of the two modes} 420 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=Cb model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 400 170 0 0 {name=l5 lab=rfout}
C {lab_pin.sym} 400 230 0 0 {name=l6 lab=tapr}
T {shunt tap, 0.4 pF, on its own ground bond} 420 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 400 300 0 0 {name=Rtap W=5 L=1 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l9 lab=tapr}
C {lab_pin.sym} 400 330 0 0 {name=l10 lab=vss_tap}
T {about 10 ohm, damps the shunt tap with its bond; at 3 ohm mu' fell to 0.99 near 5 GHz in high gain} 420 290 0 0 0.2 0.2 {}
