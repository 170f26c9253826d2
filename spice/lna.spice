* partrack-lna: the core, the tuned load, the coils outside the core and the pads

* vss is the chip ground (substrate, decoupling, bias, trim switches). vss_rf is the
* ground pad of the input loop (L_s and the input pad's ESD), whose downbonds are the
* last part of L_s. vss_tap is the ground pad of the tap's shunt capacitor. The input
* and output loops share no ground wire: with the input pad's ESD on vss, mu fell to 0.8.

* the input pad's estimate and the board's L_g, swept by make pad-sweep
.param pad_in=100f
.param lg=14.5n

.include spice/gate_resistance.spice
.include spice/load_coil.spice

.subckt lna rfin rfout vdd vss vss_rf vss_tap tank_trim0 tank_trim1 tank_trim2 bias_trim0 bias_trim1 bias_trim2
+ hg en

* L_g, off chip, Q 10, the input bond counted in it; 14.5 nH resonates the pad-loaded input
xlg rfin in coil l={lg}

* pads, pad and ESD estimate; the input's ESD returns to the input loop's ground
cpad_in in vss_rf {pad_in}
cpad_out rfout vss 100f
cpad_rf vss_rf vss 100f

* L_s: a 0.1 nH strap on chip (Q 10) from the core to the vss_rf pad, then the pad's two downbonds
* in the package (0.65 nH); a shorter strap raises Q_s, which the gate resistance had lowered
xls src vss_rf coil l=0.1n

* L_d: on-chip spiral outside the core, Q 10, its capacitance to substrate split between its ends
xld vdd tank coil l={ld}
cld_tank tank vss {cld}
cld_vdd vdd vss {cld}

* wires from the core's edge to the pad and the coils, 150 um of met4 each
cwire_in in vss_rf 40f
cwire_src src vss 40f
cwire_tank tank vss 40f

* rfout from lna_load's edge to its pad, which sits beside the load
cwire_out rfout vss 10f

* M1's gate resistance, lumped at the core's input with its thermal noise
rg_m1 in gate_in {rg_m1}

xcore gate_in src tank vdd vss tank_trim0 tank_trim1 tank_trim2 bias_trim0 bias_trim1 bias_trim2 hg en
+ lna_core
xload tank rfout vdd vss vss_tap hg lna_load

.ends lna
