* partrack-lna: the core, the tuned load and the three off-core coils

* vss is the chip ground (substrate, decoupling, bias, trim switches) and reaches
* the board through the package. vss_rf is a separate ground pin for L_s and the
* tap's shunt capacitor, whose own bond inductance is counted in L_s. Sharing one
* ground wire between the input and output loops makes the amplifier potentially
* unstable.

.subckt lna rfin rfout vdd vss vss_rf tank_trim0 tank_trim1 tank_trim2 bias_trim0 bias_trim1 bias_trim2

* coils, Q 10
* L_g: with L_s it resonates C_t at 2.44 GHz; with the 83 fF gate-source MIM it centres Q_s in 2.0 to 2.5 at every corner
xlg rfin in coil l=15.3n
* L_s, vss_rf's bond included: g_m L_s / C_t adds about 37 ohm to the input, and L_g's own loss (about 23 ohm at Q 10) brings it near 50 ohm
xls src vss_rf coil l=0.35n
* L_d: tunes the tank (M2's drain, the trim bank at code 4, the tap) just below the band; its loaded Q near 2 keeps the band's gain flat
xld vdd tank coil l=1.5n

* wires from the core to the coils and the load, 50 fF each as estimated for a pad-to-coil run;
* they stay here after the core is drawn, since an extraction of the core ends at its edge
cwire_in in vss_rf 50f
cwire_src src vss_rf 50f
cwire_tank tank vss 50f

xcore in src tank vdd vss tank_trim0 tank_trim1 tank_trim2 bias_trim0 bias_trim1 bias_trim2 lna_core
xload tank rfout vdd vss_rf lna_load

.ends lna
