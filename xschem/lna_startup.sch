v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up of the beta multiplier} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=nbias}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=pbias}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=vcas}
C {iopin.sym} -300 -180 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p6 lab=en}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPU
L=8
W=0.42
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=kick}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {weak pull-up, about 1 uA, long so it costs little once the bias runs; off in power-down} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSENSE
L=0.5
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
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=kick}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=sense}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {with MSENSE2, pulls kick low only once both nbias and vcas are up, sinking far more than the pull-up} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MKICK
L=0.5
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
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=kick}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=vss}
T {start-up device: pulls pbias down while the bias is dead, off once kick falls} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSENSE2
L=0.5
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
C {lab_pin.sym} 20 270 0 0 {name=l101 lab=sense}
C {lab_pin.sym} -20 300 0 0 {name=l102 lab=vcas}
C {lab_pin.sym} 20 330 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l104 lab=vss}
T {vcas must be up too: a kick ended by nbias alone left the cascodes off and the bias dead} 60 290 0 0 0.2 0.2 {}
T {Enable: en_b for the power-down switches, and the kick held off while en is low} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MINP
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
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=lipt lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=lipg lab=en}
C {lab_pin.sym} 20 -570 0 0 {name=lips lab=en_b}
C {lab_pin.sym} 20 -600 0 0 {name=lipb lab=vdd}
T {en inverter, small: it drives only the power-down switch gates} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=MINN
L=0.15
W=0.42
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
C {lab_pin.sym} 20 -510 0 0 {name=lint lab=en_b}
C {lab_pin.sym} -20 -480 0 0 {name=ling lab=en}
C {lab_pin.sym} 20 -450 0 0 {name=lins lab=vss}
C {lab_pin.sym} 20 -480 0 0 {name=linb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -600 0 0 {name=MKOFF
L=0.15
W=0.42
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
C {lab_pin.sym} 420 -630 0 0 {name=lkot lab=kick}
C {lab_pin.sym} 380 -600 0 0 {name=lkog lab=en_b}
C {lab_pin.sym} 420 -570 0 0 {name=lkos lab=vss}
C {lab_pin.sym} 420 -600 0 0 {name=lkob lab=vss}
T {holds kick low, so pbias stays at vdd; when en rises MPU charges kick and the bias is kicked as at power-up; minimum, against MPU's 1 uA} 460 -610 0 0 0.2 0.2 {}
T {Wire loads, simulation only} 0 400 0 0 0.3 0.3 {}
C {capa.sym} 0 500 0 0 {name=Cw1 m=1 value=2.5f lvs_ignore=open}
C {lab_pin.sym} 0 470 0 0 {name=l13 lab=kick}
C {lab_pin.sym} 0 530 0 0 {name=l14 lab=vss}
C {capa.sym} 300 500 0 0 {name=Cw2 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 300 470 0 0 {name=lw2a lab=en_b}
C {lab_pin.sym} 300 530 0 0 {name=lw2b lab=vdd}
T {en_b column beside the well} 320 490 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=Cw3 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 600 470 0 0 {name=lw3a lab=en_b}
C {lab_pin.sym} 600 530 0 0 {name=lw3b lab=vss}
C {capa.sym} 900 500 0 0 {name=Cw4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 900 470 0 0 {name=lw4a lab=en}
C {lab_pin.sym} 900 530 0 0 {name=lw4b lab=vdd}
C {capa.sym} 1200 500 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 470 0 0 {name=lw5a lab=en}
C {lab_pin.sym} 1200 530 0 0 {name=lw5b lab=vss}
