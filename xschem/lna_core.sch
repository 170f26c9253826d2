v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {partrack-lna core: input device, cascode, constant-gm bias, start-up, tank trim, decoupling} 0 -520 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=src}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=tank}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=tank_trim0}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=tank_trim1}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=tank_trim2}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=bias_trim0}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=bias_trim1}
C {ipin.sym} -300 0 0 0 {name=p11 lab=bias_trim2}
C {ipin.sym} -300 40 0 0 {name=p12 lab=hg}
C {ipin.sym} -300 80 0 0 {name=p13 lab=en}
C {lna_gm.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 100 20 0 0 {name=l1 lab=in}
C {lab_pin.sym} 100 40 0 0 {name=l2 lab=src}
C {lab_pin.sym} 100 60 0 0 {name=l3 lab=tank}
C {lab_pin.sym} 100 80 0 0 {name=l4 lab=nbias}
C {lab_pin.sym} 100 100 0 0 {name=l5 lab=vcas}
C {lab_pin.sym} 100 120 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 100 140 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 100 160 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 100 180 0 0 {name=l33 lab=d1}
T {gate and d1 come up to this level so that the benches probe them by the same name on the extraction} 120 200 0 0 0.2 0.2 {}
C {lna_bias.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 500 20 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 500 40 0 0 {name=l8 lab=pbias}
C {lab_pin.sym} 500 60 0 0 {name=l9 lab=vcas}
C {lab_pin.sym} 500 80 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 500 100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 120 0 0 {name=l12 lab=bias_trim0}
C {lab_pin.sym} 500 140 0 0 {name=l13 lab=bias_trim1}
C {lab_pin.sym} 500 160 0 0 {name=l30 lab=bias_trim2}
C {lab_pin.sym} 500 180 0 0 {name=l34 lab=hg}
C {lab_pin.sym} 500 200 0 0 {name=l35 lab=en}
C {lab_pin.sym} 500 220 0 0 {name=l36 lab=en_b}
C {lna_startup.sym} 1000 0 0 0 {name=x3}
C {lab_pin.sym} 900 20 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 900 40 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 900 60 0 0 {name=l16 lab=vcas}
C {lab_pin.sym} 900 80 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 900 100 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 900 120 0 0 {name=l37 lab=en}
C {lab_pin.sym} 900 140 0 0 {name=l38 lab=en_b}
C {lna_trim.sym} 1400 0 0 0 {name=x4}
C {lab_pin.sym} 1300 20 0 0 {name=l18 lab=tank}
C {lab_pin.sym} 1300 40 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1300 60 0 0 {name=l20 lab=tank_trim0}
C {lab_pin.sym} 1300 80 0 0 {name=l21 lab=tank_trim1}
C {lab_pin.sym} 1300 100 0 0 {name=l22 lab=tank_trim2}
T {Supply decoupling, MIM only} 100 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 400 0 0 {name=Crf model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 100 370 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 100 430 0 0 {name=l24 lab=vss}
T {20 pF undamped, the RF return of the tank} 120 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=Cbulk model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L m=@MF"}
C {lab_pin.sym} 600 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 430 0 0 {name=l26 lab=damp}
T {40 pF bulk} 620 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 540 0 0 {name=Rdamp W=3.6 L=1 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 510 0 0 {name=l27 lab=damp}
C {lab_pin.sym} 600 570 0 0 {name=l28 lab=vss}
T {13 ohm: damps the two bondwires against the decoupling, whose resonance near 0.5 GHz took mu' to 1.004 at 6 ohm, and at 10 ohm at ff_cold; 20 ohm lets the undamped 20 pF ring near 0.7 GHz} 620 530 0 0 0.2 0.2 {}
