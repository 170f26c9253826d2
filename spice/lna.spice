* partrack-lna: the core, the tuned load and the three off-core coils

* vss is the chip ground (substrate, decoupling, bias, trim switches) and reaches
* the board through the package. vss_rf is a separate ground pin for L_s and the
* tap's shunt capacitor, whose own bond inductance is counted in L_s. Sharing one
* ground wire between the input and output loops makes the amplifier potentially
* unstable.

.subckt lna rfin rfout vdd vss vss_rf tank_trim0 tank_trim1 tank_trim2 bias_trim0 bias_trim1 bias_trim2

* coils, Q 10
xlg rfin in coil l=15.3n
xls src vss_rf coil l=0.35n
xld vdd tank coil l=1.5n

* wires from the core to the coils and the load, outside any extraction of the core
cwire_in in vss_rf 50f
cwire_src src vss_rf 50f
cwire_tank tank vss 50f

xcore in src tank vdd vss tank_trim0 tank_trim1 tank_trim2 bias_trim0 bias_trim1 bias_trim2 lna_core
xload tank rfout vdd vss_rf lna_load

.ends lna
