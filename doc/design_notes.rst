Design notes
============

Failures met while designing, each with its symptom, cause and fix. Figures are from the schematics, at tt unless a note names another corner, from runs of the project's benches made by hand during the design with `signoff sim signoff/partrack_lna.toml BENCH --corner C` on the circuit as the note describes it before its fix. Those runs are not recorded in runs/. Figures after a fix are those of the signoff run that `make test` made on the design of that time (build/signoff/partrack_lna/spec/values.csv), or of the record in runs/ that the note names. From "Input match lost to the pad" on, the notes describe the present design, whose benches simulate the extracted core, and the figures before a fix come from the schematic unless a note says extracted.

MIM capacitors would not simulate
---------------------------------

Symptom: ngspice stopped with "Too many parameters for subcircuit type sky130_fd_pr__cap_mim_m3_1".

Cause: the PDK's xschem symbol writes ``MF=`` on the instance, and the models in libs.tech/combined, which signoff loads, have no such parameter.

Fix: every cap_mim_m3_1 instance carries its own ``format`` attribute that writes ``m=`` from MF and drops ``MF=``.

Q_s stuck near 2.0
------------------

Symptom: with M1 120 um wide and a 0.19 pF gate-source MIM, Q_s read 1.86 and could not reach 2.25 by trimming the MIM.

Cause: an AC run at the gate shows about 2.0 fF/um of input capacitance at V_GS 0.87 V (the BSIM cgg of the operating point gives only 1.08 fF/um), and the 50 fF wire load and the pads lower the effective Q_s further.

Fix: M1 and M2 are 100 um wide (20 fingers of 5 um) and the added MIM is 83 fF. g_m is then 31 mS at 3.4 mA, close to the plan's 30 mS at 3 mA.

Beta multiplier could not reach the wanted current
--------------------------------------------------

Symptom: lowering Rb stopped raising g_m near V_GS 0.84 V.

Cause: two limits. The PMOS mirror (8/1 um) ran out of headroom with 1.55 V of V_SG, and res_high_po at W = 1.41 um has about 270 ohm of head resistance, so its total could not fall far enough.

Fix: the mirror is 48/0.5 um, and Rb is a 5.73 um wide body with binary shunt arms of 1.41 um units for the trim.

Shared ground wire made the amplifier potentially unstable
----------------------------------------------------------

Symptom: once every bench had a 1 nH ground bondwire with L_s, the tap and the decoupling all on the chip's vss, mu fell to -0.84 at 0.63 GHz and mu' to -0.95 at 4.6 GHz, and abs(S12) was -19 dB in the band.

Cause: the output current and the decoupling's return flow through the same wire as the input loop, so the wire couples output to input. It also puts an inductance under the cascode gate, seen from the output.

Fix: L_s and the tap's shunt capacitor return to their own pin, vss_rf, with its bond inductance counted in L_s. mu is then above 1 everywhere at all three corners, and S21 rose by 3 dB, which the tank and tap absorbed.

No gain in the power-up bench
-----------------------------

Symptom: the amplify bench read -12.9 dB at tt while sparam gave 14 dB.

Cause: the 51 kohm gate feed charges the 3.9 pF DC block with a time constant of about 0.2 us, so 200 ns after the supply ramp M1 drew only a fraction of its current.

Fix: the tone starts at 1.5 us, after five time constants. A power-up time of about 1 us is noted for the later power-down mode.

xschem netlisted but exited with code 10
----------------------------------------

Symptom: netlisting lna_trim and lna_core wrote the netlist but returned 10, which stopped make.

Cause: the subcell symbols declared every pin inout while the schematics have ipin for the trim codes, and xschem reports the mismatch as an error.

Fix: xschem/make_symbol.tcl takes a direction for each pin.

Gain peak below the band
------------------------

Symptom: S21 peaks at 2.35 GHz at tt and 2.30 GHz at ss_cold, where the plan wanted the tank centred about 3% above 2.44 GHz.

Cause: with a loaded Q near 2 the gain curve is set as much by the input match as by the tank, and the tank loads the input through M1's gate-drain capacitance, so Q_s moves with the tank. Moving the peak up with a smaller L_d (1.35 to 1.4 nH) and a retuned tap took Q_s to 2.43 to 2.50 at ff_hot and S11 to -9.1 dB at ss_cold.

Fix: none needed for the rows. L_d stays at 1.5 nH, and Q_s is centred instead with the gate-source MIM (83 fF) and L_g (15.3 nH), which gives 2.12 to 2.40 across the corners, S11 of -11.6 dB or better and a gain spread of 1.6 dB.

Input match lost to the pad
---------------------------

Symptom: with the package of the architecture's table in every bench (100 fF of pad and ESD at ``in``, the DC block's bottom plate on the gate), the first cut read S11 -2.3 dB, S21 8.8 dB and Q_s 1.16 at tt, and no value of L_g alone brought S11 under -7.2 dB (the runs behind case 1 of the last table of doc/design_review.rst).

Cause: the pad capacitance sits in shunt between L_g and the core. Together with L_g it forms an L-section that divides the core's real part by about 2.7, so g_m L_s / C_t of about 37 ohm could no longer reach 50 ohm. The DC block's met3 plate added about 25 fF to the gate, which lowered Q_s further.

Fix: a redesign of the input loop with the pad inside it. The DC block's top plate is now on the gate, so its bottom plate loads the pad. M1 has 10 fingers of 5 um and no added gate-source MIM, so C_t is M1's own, and L_s grew to 0.95 nH (0.3 nH on chip and two downbonds). L_g is 15 nH (see Match moved on the extracted core).

Input pad returned to vss made the amplifier potentially unstable
-----------------------------------------------------------------

Symptom: after the redesign, mu fell to 0.80 at 1.78 GHz at tt (0.84 to 0.88 at the other corners) and abs(S12) was -19.6 dB at 2.44 GHz.

Cause: the 140 fF of pad, ESD and wire at ``in`` returned to vss, whose 1 nH bond also carries the output current through the decoupling. The bond couples output to input. A bench run with the vss bond shortened to 10 pH gave mu of 1 everywhere.

Fix: the input pad's ESD and its wire return to vss_rf, the ground of the input loop. mu is above 1 from 10 MHz to 20 GHz at every corner. The match was sized again after it.

Bias followed the supply
------------------------

Symptom: the first cut drew 3.44, 3.96 and 4.48 mA at 1.7, 1.8 and 1.9 V (tt), 30% over the range (a powerup run made by hand with `--at vdd=1.7,1.8,1.9`), and S21 moved 0.78 dB (case 7 of the design review).

Cause: M2's gate sat on vdd, so M1's drain-source voltage followed vdd and DIBL (L 0.15 um) moved M1's current. Inside the beta multiplier, MB's drain sat on pbias, which follows vdd too, while the diode MA did not.

Fix, in three attempts:

1. A cascode bias vcas for M2 with MB cascoded from it. vcas near 1.64 V left the PMOS branch feeding it in triode and MB's cascode with 0.03 V across it, and the current still moved 15% at tt.
2. M2's gate back on vdd with a replica cascode above MA. That cascode went into triode when vdd was high and V_GS low, so at ff_cold the current moved 30% (2.10 to 2.83 mA).
3. vcas about 1.5 V from a half M2 finger on a res_high_po of about 8 kohm (same poly as Rb, so M1's drain-source voltage follows its overdrive), M2 twice M1's width for a lower V_GS, replica cascodes MAC and MBC on vcas, and a low-threshold PMOS mirror 2 um long. From 1.7 to 1.9 V the core current now changes by 4.0% of its 1.8 V value at tt and by 5.7% at ff_cold (runs/supply_sweep.md), so the 5% aim is met at tt and missed at ff_cold. There the PMOS feeding vcas is left with about 0.1 V at 1.7 V, so vcas still follows vdd a little; a fourth attempt with that PMOS twice as wide raised vcas and gave no better figure.

Bias stayed dead with the cascodes
----------------------------------

Symptom: with the cascodes on vcas the powerup bench read 2 uA at tt, ss_cold and ff_cold.

Cause: the start-up sensed nbias alone. While vcas was still low, MAC was off, so the kick charged nbias at once, MSENSE ended the kick, and the cascodes never turned on.


Match moved on the extracted core
---------------------------------

Symptom: once the benches simulated the extracted core, S11 read -5.2 dB and Q_s 1.79 at tt with L_g at 19 nH, where the schematic gave -14.1 dB and 2.26.

Cause: the extraction puts 38 fF from ``in`` to the substrate, the DC block's bottom plate and its edges, which the schematic had left out. The pad's L-section is steep in that capacitance (runs/pad_sweep.md).

Fix: a 38 fF capacitor on the schematic budgets the bottom plate (and 8 fF for C_a's at rfout), marked like the wire loads so that LVS drops it. L_g is 15 nH and the on-chip part of L_s 0.3 nH, sized on the extracted core. The smaller L_g also brought NF under its aim (next note).

NF aim missed at the hot corners
--------------------------------

Symptom: with L_g at 19 nH, NF was 3.13 dB at ff_hot and 3.22 dB at ff_hot_rchigh on the schematic, over the 3 dB aim (the limit is 4 dB).

Cause: L_g's Q-10 loss (29 ohm in series with the 50 ohm source) costs about 2.4 dB at 105 C alone. A noise summary of the noise bench at ff_hot_rchigh (run by hand) put 88% of the resistors' output noise in L_g's series resistance, 4% in L_d's and 4% in the gate feed.

Attempts, on the schematic without the bottom-plate budget:

1. M1 10 fingers, L_g 19 nH: 3.22 dB at ff_hot_rchigh.
2. M1 12 fingers, L_g 18 nH, L_s on chip 0.1 nH: 3.05 dB at ff_hot_rchigh and 2.97 dB at ff_hot, with Q_s down to 2.16 at tt.
3. M1 14 fingers: L_g falls only to 17 nH, and Q_s drops under 2.0 at tt wherever S11 is under -10 dB.

Fix: the match sized again with the DC block's bottom plate in place needs only 15 nH of L_g (previous note), and NF is under 3 dB at every corner on the extracted core.

Cascode bias PMOS drawn upside down on the schematic
----------------------------------------------------

Symptom: the netlist of the new bias read ``XMP1 vdd pbias nbias vdd``, the drain on vdd and the source on nbias. The simulation gave the right currents, since the model is symmetric.

Cause: the device labels of the new PMOS were placed where the NMOS symbol has its drain and source, and the PMOS symbol has them the other way up.

Fix: drain and source labels moved to the PMOS symbol's own pins, so MP1, MP2 and MP3 read drain, gate, source, bulk as drawn.

Benches lost their probes on the extracted core
-----------------------------------------------

Symptom: with the core's layout key in place, every sparam run failed with ngspice's "RHS v(xdut.xcore.x1.d1) - v(xdut.src) invalid".

Cause: the extraction is flat, so nets inside lna_gm (gate, d1) have no hierarchical name in it.

Fix: lna_gm brings gate and d1 out as ports, and the benches probe v(xdut.xcore.gate) and v(xdut.xcore.d1), which name the same nets on the schematic and on the extraction.

Records read netlists that changed under them
---------------------------------------------

Symptom: a first crossings run gave 56 runs on one set of netlists and 28 on another, because the schematics were netlisted again while it ran.

Cause: every run read build/ of the working tree.

Fix: each record copies the project at its start and runs there, and states the revision and a fingerprint of the files it ran on.

Layout generator limits
-----------------------

Symptom: while drawing the core, Magic stretched Rdamp from 1 um to its generator's 1.65 um minimum, had no generator for a 0.5 um wide res_high_po (RC), and its DRC of the unflattened cell reported overlaps where a via lands on a capacitor's own top-plate via.

Cause: the generators' parameter checks and cell hierarchy, not the drawn shapes. The flattened cell, which signoff checks, is clean in both DRC decks.

Fix: Rdamp is drawn with the parameter check bypassed, RC with the narrowest high-resistance generator widened to 0.5 um, both DRC clean and matched by LVS. The script says so where it does it.

The planted de-Q fault escapes the model's gain row
---------------------------------------------------

Symptom: with the de-Q resistor of lna_load at a quarter of its value (tests/faults/deq_quarter.patch, L 7.75 um instead of 31 um, 0.40 kohm instead of 1.58 kohm), the fault run of ``make signoff`` gave a model gain of 11.54 dB at tt and 10.78 dB at ff_hot_rchigh, the lowest of the five corners (build/signoff/partrack_lna/faults/deq_quarter). Every corner stays above the 10 dB of model_gain, so the fault is not caught. A first run on a patched copy, before the shunt tap was damped, read 11.58 dB at tt.

Cause: the resistor is not what loads the tank most. It sits in parallel with L_d's own loss, about 0.54 kohm at Q 10 (Q w L_d), and with the 50 ohm load that the tap transforms up, so a quarter of Rdeq lowers the model gain by only 1.8 dB at tt (13.37 to 11.54 dB) and 1.5 dB at ff_hot_rchigh (12.30 to 10.78 dB). The design keeps 2.3 dB or more of margin on the 10 dB limit at every corner.

Fix: none. Making the gain margin smaller or the resistor more dominant only so that the fault is caught would weaken the design. The fault stays in signoff/partrack_lna.toml and is listed as a miss in signoff/pending.

Later: the guaranteed-gain row model_gain_guaranteed (11 dB) caught the fault at first, with 10.30 dB at ff_hot_rchigh (the fault run of ``make signoff`` after the gate resistance was added, 10.30 to 11.16 dB over the corners). Once M1 was redrawn with shorter fingers, hand runs of the model bench on a copy with the fault read 11.90 dB at tt (13.02 dB clean) and 11.53 dB at ff_hot_rchigh (12.53 dB clean), both above 11 dB, so that row no longer sees it. The fault now points at load_conductance, the conductance that lna_load alone presents at its tank port, which the quartered resistor takes from 0.77 to 0.83 mS to 1.83 to 2.17 mS at the five corners against a window of 0.55 to 1.0 mS.

The fitted soft limit turns on and off with one sweep point
-----------------------------------------------------------

Symptom: at tt the fit of the six lowest points of the one-tone sweep gave a5 = -1.4e3 V^-4 and a soft limit of 0.81 V, while the fit of the seven points below 1 dB of compression gave a5 = +3.6e3 V^-4 and no limit. The model's IIP3 moved by 0.05 dB between the two.

Cause: below 1 dB of compression the fifth-order term moves the gain by a few hundredths of a dB, close to the floor of the transient measurement, so its sign is weakly determined where the curve is nearly cubic.

Fix: the bench keeps every point within 1 dB of the small-signal gain, and a sweep whose fifth-order term does not compress gets no extra limit. The cubic is then held at its turning point, which saturates the model's output between -2 and +5 dBm across the corners, and runs/model_compression.md shows that this tracks the transistors at -13 dBm to within 0.2 dB at tt, ff_cold and ff_hot_rchigh (1.0 to 1.5 dB of compression), and to 0.72 dB at ss_cold, where the model compresses faster.

Low tank codes potentially unstable near 7 GHz
----------------------------------------------

Symptom: the first run of ``make trim-sweep`` read mu below 1 at tank codes 0 and 1 at every corner and at code 2 at ff_cold, with the lowest mu (0.984 at tt, code 0) between 6.92 and 7.50 GHz. The rows, judged at code 4, all passed.

Cause: the shunt tap Cb returned to vss_tap through its 1 nH bond with only the bond's 0.1 ohm of loss, so the output network stayed almost lossless above the band. With the least trim capacitance on the tank that was enough to take mu below 1. Damping that branch alone removed the dip, which points to it.

Fix: Rtap, 3 ohm of res_generic_po (16 by 1 um) in series with Cb. Hand runs of the sparam bench at codes 0 and 4 at all five corners then gave mu above 1 from 10 MHz to 20 GHz, at a cost of 0.13 dB of S21 at tt (13.50 to 13.37 dB at code 4). The trim sweep in runs/trim_sweep.md was made again on the damped tap.

Model two-tone sweep failed its settling check
----------------------------------------------

Symptom: the first ``make model-slope`` failed at every corner with "record not settled", the tone moving by 0.07 to 0.57 dB between the halves of the window.

Cause: the sweep went up to -10 dBm per tone. There the two tones together drive the cubic past its turning point, where the model holds its output, and the products of seventh order and above fall outside the lines that the settling check fits, so they leak into the halves. The memoryless model has nothing to settle.

Fix: the slope sweep stops at -20 dBm per tone, below the turning point at every corner, and the check stays as it is.

Model records could not pass a power to Icarus
----------------------------------------------

Symptom: the first ``make model-compression`` failed at every corner with iverilog's "invalid value specified for defparam: lna_model_tb.PIN_DBM".

Cause: the powers came from a NumPy array, and the repr of a NumPy float (``np.float64(-40.0)``) went onto the command line.

Fix: benches/model.py writes every real parameter as a plain Python float.

IIP3 stretch row lost at ss_cold
--------------------------------

Symptom: once the trim pins were driven from the codes of benches/package.spice instead of being tied to the chip's vdd and vss, IIP3 fell from -4.63 to -4.76 dBm at tt in a hand run of the tone2 bench, and ``make signoff`` then read -7.01 dBm at ss_cold against the stretch row's -7 dBm (-6.94 dBm before).

Cause: the drivers alone made the change, since the hand run came before the shunt tap's damping resistor, which then moved IIP3 at tt back by 0.04 dB (-4.72 dBm in ``make signoff``). The trim bits that were tied high had sat on the chip's vdd node, which carries the supply's RF ripple, and now sit on a quiet source; how that ripple had helped IIP3 was not analysed.

Fix: none. The stretch row gates nothing, and the binding row (-10 dBm) keeps 3 dB of margin.

Gate resistance counted nowhere
-------------------------------

Symptom: no figure counted the gate resistance of M1. The layout generator contacts the fingers of a device shorter than 0.26 um at alternate ends, so each 5 um finger of M1 was fed from one end only, which gives about 70 ohm for the ten fingers. The kit's model has rgatemod 0 and the extraction is capacitance only.

Cause: with one contact a finger acts as a third of its poly resistance (48.2 ohm/sq over 33 squares), plus the 152 ohm poly contact.

Fix, in two steps. First, M1 and M2 were drawn with a contact at both ends of every finger. The generator is told not to interleave its contacts, and the rows of poly and li pads that then sit too close together are merged into one bar at each end (layout/lna_core.tcl, proc gate). A finger then acts as a twelfth of its poly, with its two contacts in parallel, and M1 came to 21.45 ohm. Put at the core's input, that took S21 at tt from 13.35 to 12.88 dB, Q_s from 2.21 to 2.09 and NF from 2.36 to 2.71 dB, and NF in high gain to 3.30 dB at ff_hot_rchigh (hand runs on the extracted core). Second, M1 became 20 fingers of 2.5 um, with the replicas resized alike (MA two fingers of 2.5 um, MB eight), so that the mirror ratio and Rb stay as they were. scripts/gate_resistance.py computes what remains from the drawn fingers and the kit's Magic tech file into spice/gate_resistance.spice: 7.38 ohm for M1 and 10.73 ohm for M2. M1's value is a resistor at the core's input in spice/lna.spice, with its thermal noise, so every bench counts it. M2's gate sits on vcas inside the core, where no bench can reach it, so it was simulated once by hand on the schematic with 10.73 ohm between vcas and M2's gate: S21 moved by 0.013 dB, NF by 0.004 dB and Q_s by 0.002 at tt and ff_hot, and the inner minima of mu and mu' did not move. It is left out of the benches for that reason. The narrower fingers also raised S21 at ff_hot from 12.28 to 13.37 dB, since M1 needs less V_GS there.

Wire loads far from the drawn core
----------------------------------

Symptom: a schematic run at tt read S11 -14.2 dB where the extracted core gave -19.8 dB.

Cause: the estimates were plain capacitors to vss. The extraction puts 36 fF on d1, 19 fF of it to tank and 10 fF to src, against 5 fF estimated, and 2 fF on src against 15 fF.

Fix: the wire loads of lna_gm, lna_trim and lna_bias are now the extraction's own couplings, net to net, rounded. A schematic run at tt then reads S11 -19.4 dB against -20.6 dB extracted, and S21 12.80 against 12.92 dB.

Supply resonance in mu'
-----------------------

Symptom: inside the sweep, mu' dipped to 1.004 near 0.47 GHz at every corner, at the peak of the supply impedance (runs/supply_impedance.md).

Cause: the two 1 nH supply bonds resonate with the 60 pF of decoupling. Halving the bonds or putting 3 ohm in the vss bond removed the dip in hand runs at tt, which points to that loop. mu' tends to 1 at low frequency anyway, since the ports are nearly lossless there (1.002 at 60 MHz), so the resonance only flattens the curve near 1.005.

Fix: Rdamp, in series with the 40 pF bulk capacitor, went from 6 to 13 ohm (res_generic_po 3.6 by 1 um). At 10 ohm the flat stretch came back at ff_cold once M1 was redrawn, and at 20 ohm the undamped 20 pF rang with the bonds near 0.7 GHz (hand runs of the schematic at five corners). The sparam measurement prints the lowest minima inside the sweep (mu_inner_min, mu_prime_inner_min) beside those at the ends. In ``make signoff`` mu' inside the sweep is lowest near 2.48 GHz (3.6 or more) at tt and ss_cold, and at the other corners a shallow flat stretch near 0.5 to 0.6 GHz, 1.004 to 1.005, is still the lowest point inside. That is where the curve sits without the resonance too, since mu' rises only slowly from 1.002 at 60 MHz.

Output match at the fast corners
--------------------------------

Symptom: S22 was -9.7 dB at ff_hot and -9.9 dB at ff_cold, where the tank sits highest.

Cause: the tap was centred at tt, and the low-capacitance corners move the tank up.

Fix: C_a went from 1.0 to 1.06 pF (23 by 23 um). S22 is -12.1 dB or better at every corner, and S21 at ff_hot_rchigh lost 0.08 dB.

High-gain step far short of its budget
--------------------------------------

Symptom: with a fourth Rb arm and the de-Q resistor switched out, hand runs of the sparam bench on the schematic (M1 still ten fingers of 5 um) gave 13.75 dB in high gain at tt against 12.84 dB in normal mode, and 12.17 dB at ff_hot_rchigh, where the plan had budgeted 16 dB at every corner. Arms of lower value raised the current much faster than the gain: 2.4 times the current gave 14.26 dB at tt, and 3.5 times gave 13.64 dB.

Cause: M1's transconductance saturates. Operating-point runs of the schematic at tt gave 18.5 mS at 3.4 mA, 21.7 mS at 6.4 mA, 22.5 mS at 8.2 mA and 23.2 mS at 12.2 mA, since a 0.15 um device is velocity saturated at these overdrives. The constant-gm loop then pushes the current up to find a g_m that the device cannot give, and at ff_hot the high-gain gain even falls as V_GS reaches 1.4 V. The stage's transconductance is also bounded near 1/(omega L_s), about 69 mS with L_s at 0.95 nH. Switching the de-Q resistor out gives 0.6 dB, and retuning the tap in high gain gave less than 0.1 dB more.

First fix, which fell short: none of the attempts on the input stage reached the 15 dB of s21_hg. The arm is one 2.3 kohm unit, like bit 2 of the trim, which raises the current about 1.5 times (5.25 mA at tt) and gave the best lowest-corner gain of the arms tried. With M1 redrawn as 20 fingers of 2.5 um (Gate resistance counted nowhere) and the L_s strap shortened (Q_s low after the gate resistance), ``make signoff`` reads 13.67 to 15.27 dB in high gain on the extracted core, 0.67 to 1.10 dB over normal mode, so 15 dB is met at ff_cold only. runs/hg_attempts.md held three attempts on the schematic (the design; an arm of 1.1 kohm; an arm of 0.55 kohm with Rfeed doubled and the on-chip part of L_s cut to 0.05 nH), whose best is 13.70 dB at its worst corner (the arm of 1.1 kohm, ff_hot) and 15.36 dB at ff_cold alone. s21_hg and mode_settle_hg, which reads the same gain at the end of a mode change, stood out of reach in signoff/pending.

Second cause: a breakdown of the tank at tt measured its own conductance at 3.09 mS, of which L_d took 1.85 mS and Rdeq only 0.45 mS, against 3.51 mS reflected from the 50 ohm load. Switching Rdeq out therefore removed only 15% of the tank's own loss.

Fix: the step now comes from the load. L_d went from 3.5 to 5.02 nH, whose Q-10 loss is a smaller conductance at the same frequency, Rdeq was shortened to about 1.2 kohm so that normal mode keeps its gain, and the tap and the tank trim were re-sized around the new coil (Coil capacitance left out of the tank). ``make signoff`` on both extracted cells gives the high-gain figures of the README, 15 dB or more at every corner.

Wake-up time constant read from a bump
--------------------------------------

Symptom: the first model bench with the settling deck failed at tt with "settle_supply.txt: step at 0.5 us: not monotonic, it falls back by 4.6% of its change at 0.555 us".

Cause: while the kick starts the bias, the supply current rises to 0.41 mA, falls to 0.27 mA and only then follows the gate's 0.5 us rise to 3.4 mA. The fit took that as a response that is not first order.

Fix, in two steps. First the time constant was taken where the response last crosses 63.2% of its change, and a response could fall back by up to 8% of it. The next ``make signoff`` then failed at ss_cold with a fall of 10.3% at 0.62 us, before that crossing, so only a fall after the last crossing now counts against the 8%. Tests with a bump of 5% and of 12% in the first 50 ns read the time constant within 2%, and a fall of 10% after the crossing still fails.

Lower vcas did not help the supply rejection
--------------------------------------------

Symptom: a fourth attempt at the supply rejection lowered vcas with a shorter RC (12 um to 10 and 8 um), which gives the PMOS that feeds vcas 0.30 to 0.46 V at 1.7 V instead of 0.24 V. In hand runs of an operating-point deck on the schematic the change of the core current from 1.7 to 1.9 V went from 4.1% to 4.2% and 4.3% at tt, and from 5.8% to 6.3% and 6.6% at ff_cold.

Cause: with that PMOS saturated, vcas still moved 40 to 50 mV over the supply range, so the headroom was not what moved the current. The mirror's two halves see different drain voltages (MP1's drain sits on nbias while MP2 is a diode), and the beta multiplier amplifies the mismatch of their currents. This was not separated further.

Fix: none. RC stays at 12 um, and in high gain RCH halves it so that M1 keeps its drain-source voltage. supply_rejection stays out of reach in signoff/pending.

Power-down current taken for a figure without its prefix
--------------------------------------------------------

Symptom: every run of the powerup bench failed with "row pd_current, not measured: idd_ua is 0.00044 against at most 1 uA, so it seems not to be printed in uA", once the row pd_current was added.

Cause: the leakage at tt is about 0.5 nA, so the figure printed in uA is 0.0005, which signoff takes for a figure that lacks its unit's prefix.

Fix: the powerup bench lists idd_ua in as_printed, with a comment that leakage is a fraction of a uA.

Load bench fell back to a transient operating point
---------------------------------------------------

Symptom: signoff noted that the load bench's operating point converged only by ngspice's transient fallback.

Cause: with rfout unloaded, the tap's node has no DC path: it sits between C_a, C_b and the pad's capacitance.

Fix: 10 Mohm from rfout to vss gives it one, and moves the conductance read at the tank by under 0.1%.

Q_s low after the gate resistance
---------------------------------

Symptom: with M1's gate resistance in every bench, Q_s sat at 2.07 to 2.12 over the corners, near the bottom of its 2.0 to 2.5 window, and the record of the pad sweep found no L_g from 13 to 17 nH that kept Q_s at 2.0 or more at ff_cold with a pad 30% heavier than estimated (1.966 at best; runs/pad_sweep.md of revision d0ef47a).

Cause: the 7.4 ohm of gate resistance is in series with the input loop, and it took Q_s down by about 0.05 on top of the 0.1 that the first 21 ohm had cost.

Fix: the on-chip part of L_s, the strap from the core to the vss_rf pad, was cut from 0.3 to 0.1 nH, and L_g was centred again at 14.5 nH. Hand runs of the sparam bench on the extracted core with L_g from 14 to 15.5 nH put S11 lowest at 14.5 nH in both modes. ``make signoff`` then reads Q_s of 2.16 to 2.20, S11 of -18.9 dB or better and S21 0.3 dB higher in both modes.

Out-of-reach records named by anchors
-------------------------------------

Symptom: with out_of_reach on s21_hg and mode_settle_hg naming three sections of runs/hg_attempts.md (runs/hg_attempts.md#as-designed and so on), ``make signoff`` reported "there is no file runs/hg_attempts.md#as-designed", and a trial configuration that named runs/hg_attempts.md alone was refused with "out_of_reach names the records of three different attempts".

Cause: signoff wants one record file for each attempt.

Fix: scripts/hg_attempts.py also writes each attempt with the record's introduction to runs/hg_attempt_NAME.md, and the rows name those three files. The records and their script left the tree once the load gave the high-gain step (High-gain step far short of its budget).

Coil capacitance left out of the tank
-------------------------------------

Symptom: a schematic study with L_d at 6 nH and 100 fF at each end, as the 3.5 nH coil had, centred the tank, but with the coil's capacitance from the kit's met5 figures the tank could not be centred at 6 nH with the tap near the geometric mean of the two modes (centre 2.32 GHz), and at 5.5 nH normal-mode S22 reached -6.3 dB at ff_hot and ff_cold.

Cause: a 5 to 6 nH spiral on met5 has 160 to 206 fF to substrate at each end, and every fF of it is capacitance that the trim and the tap can no longer take.

Fix: scripts/load_coil.py computes L_d and its capacitance from a stated octagon (4.5 turns, 11 um wide, 2 um apart, 240 um outer size) and the kit's metal figures, and writes spice/load_coil.spice: 5.02 nH and 206 fF at each end. The width was raised from 10 um when the track's own resistance gave Q 9.6, under the coil model's 10. L_d is the largest coil that resonates at 2.442 GHz with the tap, the trim at code 4 and M2's drain.

mu' below 1 near 5 GHz in high gain
-----------------------------------

Symptom: with the 5 nH coil and R_tap at 3 ohm, the sparam bench on the schematic gave mu' of 0.992 at 5.1 GHz (mu 0.998) at ff_cold in high gain.

Cause: the shunt tap C_b and its ground bond resonate near 5 GHz, and once the de-Q resistor is out of the tank 3 ohm damps that loop too little.

Fix: R_tap is about 10 ohm (res_generic_po 5 um wide, 1 um long). The lowest mu inside the sweep is then 1.05 or more, and C_b stays, because without it mu' fell to about -1 near 5.9 GHz.

High-gain resistor arm lowered M1's drain-source voltage
--------------------------------------------------------

Symptom: RCH with its switch MSC was meant to keep M1's drain-source voltage in high gain, but M1's V_DS fell from 0.60 to 0.49 V at tt (0.44 to 0.34 V at ss_cold) when hg rose.

Cause: RCH in parallel with RC lowers vcas as the current rises, so the cascode takes headroom from M1 instead of giving it.

Fix: RCH and MSC were removed. On the schematic, high-gain S21 rose 0.13 dB at tt and M1 keeps 0.56 to 0.75 V in high gain.

Bias overshoot after en with the larger replicas
------------------------------------------------

Symptom: with the replicas and the PMOS mirror four times wider, the model bench stopped at tt and ss_cold with "settle_gate.txt: step at 0.5 us: not monotonic, it falls back by 8.0% of its change". M1's gate rose to 1.057 V 0.3 us after en and fell back to 0.979 V.

Cause: MP3, which feeds the cascode bias, was left at 96 um while MP1 went to 1536 um, so vcas charged its 3.6 pF four times more slowly than nbias rose. The kick holds until vcas is up, nbias went to the rail meanwhile, and the gate followed it through Rfeed.

Fix: MP3 (384 um), MCC (10 um) and RC (2 um wide, a quarter of the resistance) were scaled with the rest, which keeps vcas within 6 mV and the mirror ratio as before. The gate then rises monotonically at the five corners, to 90% in 0.44 to 0.75 us.

Layout scripts after the resize
-------------------------------

Symptom: after the redraw the core's LVS found floating bottom plates under CV and CN, pbias shorted to vss, a PMOS source on port in, and 23 nfets against 21. The drawn load first had MDQ floating, which read 0.39 to 0.53 mS at its tank port.

Cause: widths written as the integer 1 gave zero-width boxes, because Tcl's ``1 / 2`` is 0. Risers of the wider PMOS landed on Cblk's plate and on the bias ring's vss. The two halves of each split replica had separate drain nodes until they were tied, and MCC's gate via at the device centre no longer met its diode strap with four fingers.

Fix: every width is a float and the procs divide by 2.0, the risers moved to free stripes, the halves' drains are tied on m4, and MCC's gate via sits beside its first drain stripe. Both cells then pass DRC and LVS in ``make signoff``.


Mismatch read low on the schematic
----------------------------------

Symptom: over 16 samples at ss_cold the powerup bench gave a supply-current sigma of 4.1% on the schematic of the four-times replicas, but 7.3% (2.93 to 4.05 mA) on both extracted cells.

Cause: the extraction writes every finger as a device of its own, each with its own mismatch draw, while the schematic holds one device of many fingers. The two give sigmas about 1.8 times apart for the same drawn area.

Fix: figures over mismatch are taken from the extracted cells only. 7.3% still meets the 8% aimed for the bias at ss_cold, against 15% before the replicas were enlarged.

Shorter mirror for the larger replicas
--------------------------------------

Symptom: with the replicas four times wider, the PMOS mirror MP1 and MP2 at 1536 um by 2 um is the largest device in the core, and a schematic study tried it at L 1 um and half the width. The core current then changed by 7.0% from 1.7 to 1.9 V at tt and 8.8% at ff_cold, against 3.7% and 5.5% at L 2 um in the same study.

Cause: the mirror's output conductance, not its headroom, sets how the current follows vdd (Lower vcas did not help the supply rejection), and halving L doubles it.

Fix: the mirror stays at L 2 um and takes its area as the cost of the mismatch. It is split in halves on either side of MP2 in the layout.

Model rows blind to the model's own faults
------------------------------------------

Symptom: with a3's sign flipped, the output scaled by 0.85, the noise removed, or hg decoded inverted with the time constants swapped, every model row still passed at tt. With a3 flipped the model's gain rose with drive (24.08 dB at 0 dBm against the transistors' 2.01 dB). The model also clipped early (P3dB 1.45 dB early at tt and 2.22 dB at ss_cold), gave its in-band gain at every frequency (41 dB too much at the third harmonic), and took its clock on trust (at half the rate its NF read 4.04 dB against 2.46 dB set).

Cause: IIP3 does not see a3's sign and a gain scale cancels out of it, model_gain asked only 10 dB, and the bench loaded one fitted set into both mode slots and never moved a pin. The cubic was held at its turning point, which clips where the transistors, whose fifth-order term is often positive, still compress slowly. The model had no sections, and nothing compared its clock with SAMPLE_HZ.

Fix: the model's rows are now errors against the transistors at the same corner in each mode: gain, NF, compression to 3 dB, P1dB, band at 2.0 and 2.9 GHz, the states of a run through hg and en, and the time constants. The compressive stage keeps a1 and a3 for either sign and a fitted soft limit takes it to 3 dB, two band-pass sections and a delay fitted to S21 give the band, and the model stops on a wrong clock. The bench fits both modes and power-down in every run and loads distinct sets. Each of the five faults, as a patch of tests/faults/model applied to a copy and run at tt in both modes by ``make model-faults``, now misses rows (runs/model_faults.md): a3 flipped misses compression (1.37 dB against 0.5) and P1dB (3.23 dB against 1), a3 at zero misses IIP3 (23.9 dB), compression and P1dB, hg inverted with the time constants swapped misses gain (1.82 dB against 0.2), NF, compression, modes, settling (88% against 10%) and IIP3, the noise removed misses NF (2.45 dB against 0.2), and the output at 0.85 misses gain (1.41 dB), NF and compression. tests/test_compression.py fits a sweep made with a3 flipped and finds the flipped sign, whose curve differs from the true one by more than 0.5 dB.

Pad sweep stopped by a missing dip of mu
----------------------------------------

Symptom: the first run of the new pad-sweep target failed at two of its points (tt and ss_cold with L_g at 14 nH and the 100 fF pad) with "no local minimum inside the sweep" from the sparam post.

Cause: the post printed the lowest dip of mu and mu' inside the sweep for information and stopped when there was none. At those points mu falls from end to end between 10 MHz and 20 GHz, so there is no dip to print.

Fix: the post prints the number of inner minima of mu and of mu' (0 or 1), and the lowest one's value and frequency only where there is one. No row reads them.

Two-tone slopes of the new model past -20 dBm per tone
------------------------------------------------------

Symptom: the first ``make model-curves`` stopped at tt with "record not settled, the tone at 2.44 GHz changes by +0.068 dB" on the two-tone point at -15 dBm per tone.

Cause: the slope sweep had been taken to -10 dBm per tone. There the two tones together drive the model well into its limit, the 20 MHz beat moves the tone's level between the halves of the 50 ns window, and the settling check refuses it, as it would the transistors'.

Fix: the slopes run from -50 to -20 dBm per tone, as the fit of the slopes always did. Compression beyond that is taken from the one-tone curve to +5 dBm.

Model-fault target stopped by the faults it plants
--------------------------------------------------

Symptom: the first ``make model-faults`` ran all five copies and then stopped with an error before writing its record.

Cause: ``signoff sim`` ends non-zero when a row is missed, which is what every planted fault must do, and the loop's status was the last copy's.

Fix: a missed row (or a failed run) is printed for each copy and the record is written from the runs' tables, where a copy with no table reads failed.

Model bench over its time budget under CI load
----------------------------------------------

Symptom: in the first CI run with the new bench, the model runs took 301 to 393 s each, above the 6 minutes allowed a corner, although a run alone took 230 s at tt.

Cause: the two 13-point one-tone sweeps, one for each mode, each ran as one ngspice deck of about 160 s and set the bench's wall time.

Fix: each sweep is written as two decks of alternate points, run on four ngspice workers (one thread each). The figures are the same to the last digit, and a run takes 136 s alone at tt and 226 to 341 s in CI.

Model code within Icarus's subset
---------------------------------

Symptom: the first model, which assigned a whole array of section coefficients at once when the mode changed, did not elaborate in Icarus ("the type of the variable 'normal_sections' doesn't match the context type").

Cause: Icarus does not assign one unpacked array to another. The sections had been written as structs before that and were changed to arrays without being tried, so Icarus's handling of structs of reals was never run.

Fix: each mode's six section coefficients are a real array filled in the initial block, and the set in use is copied element by element.
