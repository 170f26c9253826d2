v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input device, cascode and input network} 0 -420 0 0 0.4 0.4 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=src}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=tank}
C {iopin.sym} -300 -180 0 0 {name=p4 lab=nbias}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=vcas}
C {iopin.sym} -300 -100 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=vss}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=gate}
C {iopin.sym} -300 20 0 0 {name=p9 lab=d1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cblk model=cap_mim_m3_1 W=22 L=22 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=in}
T {DC block, 3.9 pF, -j17 ohm at 2.44 GHz, top plate on the gate so that the bottom plate's 25 fF to substrate loads the pad} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=Rfeed W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 0 190 0 0 {name=l4 lab=gate}
C {lab_pin.sym} -20 160 0 0 {name=l5 lab=vss}
T {gate feed, 55.6 kohm at tt (48 to 69 kohm over the corners), so its noise current at the gate stays small} 20 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M1
L=0.15
W=50
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l8 lab=d1}
C {lab_pin.sym} 580 160 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 620 190 0 0 {name=l10 lab=src}
C {lab_pin.sym} 620 160 0 0 {name=l11 lab=vss}
T {M1, 20 fingers of 2.5 um, each contacted at both ends for a gate resistance near 7 ohm: C_gs alone sets Q_s, and 0.30 mA per 5 um at tt keeps the overdrive up for IIP3} 660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2
L=0.15
W=100
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l12 lab=tank}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=vcas}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=vss}
T {cascode, twice M1's width for a low V_GS; its gate on vcas holds M1's drain-source voltage whatever vdd} 660 10 0 0 0.2 0.2 {}
T {Wire loads from the extracted core, simulation only} 0 440 0 0 0.3 0.3 {}
C {capa.sym} 0 540 0 0 {name=Cw1 m=1 value=16.5f lvs_ignore=open}
C {lab_pin.sym} 0 510 0 0 {name=lw0a lab=gate}
C {lab_pin.sym} 0 570 0 0 {name=lw0b lab=vss}
T {gate plate and straps} 20 530 0 0 0.2 0.2 {}
C {capa.sym} 300 540 0 0 {name=Cw2 m=1 value=190f lvs_ignore=open}
C {lab_pin.sym} 300 510 0 0 {name=lw1a lab=gate}
C {lab_pin.sym} 300 570 0 0 {name=lw1b lab=in}
T {gate plate over the DC block bottom-plate strips} 320 530 0 0 0.2 0.2 {}
C {capa.sym} 600 540 0 0 {name=Cw3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 510 0 0 {name=lw2a lab=gate}
C {lab_pin.sym} 600 570 0 0 {name=lw2b lab=src}
T {gate straps over the source bars} 620 530 0 0 0.2 0.2 {}
C {capa.sym} 900 540 0 0 {name=Cw4 m=1 value=3.3f lvs_ignore=open}
C {lab_pin.sym} 900 510 0 0 {name=lw3a lab=gate}
C {lab_pin.sym} 900 570 0 0 {name=lw3b lab=d1}
T {} 920 530 0 0 0.2 0.2 {}
C {capa.sym} 0 740 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 710 0 0 {name=lw4a lab=src}
C {lab_pin.sym} 0 770 0 0 {name=lw4b lab=vss}
T {source bar} 20 730 0 0 0.2 0.2 {}
C {capa.sym} 300 740 0 0 {name=Cw6 m=1 value=19f lvs_ignore=open}
C {lab_pin.sym} 300 710 0 0 {name=lw5a lab=d1}
C {lab_pin.sym} 300 770 0 0 {name=lw5b lab=tank}
T {M1 to M2 strap beside the tank bars} 320 730 0 0 0.2 0.2 {}
C {capa.sym} 600 740 0 0 {name=Cw7 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 710 0 0 {name=lw6a lab=d1}
C {lab_pin.sym} 600 770 0 0 {name=lw6b lab=src}
T {M1 drain bars beside its source bars} 620 730 0 0 0.2 0.2 {}
C {capa.sym} 900 740 0 0 {name=Cw8 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 710 0 0 {name=lw7a lab=d1}
C {lab_pin.sym} 900 770 0 0 {name=lw7b lab=vcas}
T {under the vcas plate} 920 730 0 0 0.2 0.2 {}
C {capa.sym} 0 940 0 0 {name=Cw9 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 910 0 0 {name=lw8a lab=d1}
C {lab_pin.sym} 0 970 0 0 {name=lw8b lab=vss}
T {} 20 930 0 0 0.2 0.2 {}
C {capa.sym} 300 940 0 0 {name=Cw10 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 300 910 0 0 {name=lw9a lab=tank}
C {lab_pin.sym} 300 970 0 0 {name=lw9b lab=vss}
T {tank riser} 320 930 0 0 0.2 0.2 {}
C {capa.sym} 600 940 0 0 {name=Cw11 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 910 0 0 {name=lw10a lab=tank}
C {lab_pin.sym} 600 970 0 0 {name=lw10b lab=vcas}
T {} 620 930 0 0 0.2 0.2 {}
C {capa.sym} 900 940 0 0 {name=Cw12 m=1 value=38f lvs_ignore=open}
C {lab_pin.sym} 900 910 0 0 {name=lw11a lab=in}
C {lab_pin.sym} 900 970 0 0 {name=lw11b lab=vss}
T {Cblk's bottom plate to substrate, 12 aF/um2 over 1936 um2 and its edges} 920 930 0 0 0.2 0.2 {}
