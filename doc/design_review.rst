Design review
=============

Before design work the plan went to reviewers who had only the requirements and the plan. A second set of cases was found later by reading the plan and the specification, and the change of the ground return that answers them went to a fresh reviewer, with the specification and the changed plan only, before it was built. Each review worked concrete cases by hand or with idealised small-signal models and reported only faults that could be shown. The tables keep the failing case, its severity, what was done and the test or run that now shows it. No limit was eased for any of them. Figures in the Failing case column are the reviewers' own hand estimates, except where a case says that it held, which gives a figure of a bench run made by hand at tt on the schematic before the fix (not recorded). Circuit figures in the Fix column of the first three tables are from the schematic of the first cut, from the signoff run that `make test` made on it (build/signoff/partrack_lna/spec/values.csv), except the gate capacitance per micrometre, from an AC run at the gate made by hand at tt (doc/design_notes.rst, Q_s stuck near 2.0). The design has changed since, so those figures describe the first cut; the last table gives the present one.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - S21 was budgeted at 10.05 dB at tt. The default bias code and the high passives at ss_cold cut g_m by 10% and detune input and tank, so S21 landed at 8.2 to 9.5 dB there.
     - blocks s21
     - Gain sized from ss_cold. The first cut gives 14.4 dB at tt and 12.8 dB at ss_cold.
     - rows s21, s21_mismatch and amplify at every corner in CI
   * - 2
     - The gain spread had no term-by-term budget, and the cap corners move the tank by more than the band.
     - costs margin
     - Loaded tank Q near 2 with the tap matched, so tuning costs little gain. The first cut spreads 1.6 dB.
     - goal gain_spread_db
   * - 3
     - With a 0.7 V overdrive at tt, constant g_m pushes M1 out of saturation at ff_hot.
     - blocks at ff_hot
     - M1 runs at V_GS 0.87 V (tt) with 0.83 V across it. sparam prints M1's drain-source voltage (0.72 V at ss_cold, 0.92 V at ff_hot).
     - sparam at every corner; the crossing at ff, 105 C, 1.7 V is still to be run (pending crossings)
   * - 4
     - High overdrive needs a MIM share of C_t above 0.79, and low overdrive leaves the core under 1 mA at ss_cold.
     - costs margin
     - The gate capacitance of sky130's nfet_01v8 in this bias is about 2 fF/um with its Miller share, so M1 is 100 um wide (not 120 to 180) and the added MIM is 83 fF, a small share of C_t. The core draws 2.4 mA at ss_cold.
     - the project's qs row; rows startup and startup_mismatch
   * - 5
     - The NF bench counted the 50 ohm load, and NF was budgeted at 290 K.
     - costs margin
     - Source and load are noiseless in the noise bench, F = 1 + inoise^2 / (4 k T0 Rs) with T0 = 290 K. NF is 2.63 dB at ff_hot.
     - row nf; tests/test_noise.py runs a 2x T pad in ngspice and reads 3.01 dB
   * - 6
     - A two-tone window opened at once catches the build-up of input loop and tank.
     - blocks iip3
     - 10 ns of settling, then a 50 ns window of whole cycles.
     - row iip3; tests/test_twotone.py with a known cubic and a switch-on transient
   * - 7
     - A bias decoupling cap 100 times too small moves IIP3 by 0.03 dB at most, so it cannot serve as the model fault.
     - blocks CI
     - The model fault is the de-Q resistor at a quarter of its value, caught by model_gain.
     - not built yet (pending model and fault_model)
   * - 8
     - A patch to a drawn cell's schematic alone only breaks LVS, since the extraction is simulated.
     - blocks the faults check later
     - A slip in the drawn core will patch the schematic and the layout script together.
     - not built yet (pending fault_layout)
   * - 9
     - mu tends to 1/abs(S22) at 10 MHz, about 1.00002, which six printed digits cannot resolve.
     - risks a false miss
     - S-parameters are written with 15 digits and mu is printed with 10, with the frequency of each minimum.
     - rows mu and mu_prime; tests/test_sparam.py with a unilateral set where abs(S22) = 1 - 1e-5
   * - 10
     - The C_t window of 0.26 to 0.33 pF does not hold Q_s between 2.0 and 2.5, and nothing checked Q_s.
     - cosmetic
     - The project's own row qs, measured as the gate-source swing over the source's open-circuit voltage at 2.44 GHz.
     - row qs at every corner (2.12 to 2.40)
   * - 11
     - signoff simulates the extracted core in the corner two-tone runs, while the specification asks for the schematic there.
     - decision
     - Accepted as stricter than asked. A two-tone run takes 3 s here.
     - row iip3, once the core is drawn
   * - 12
     - Extracted MOS capacitors slow every transient.
     - costs CI time
     - All decoupling is MIM (Crf, Cbulk, CN, CP).
     - CI time

Cases from the second review of the plan
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The on-chip decoupling closes M1's drain current on chip, so a ground bondwire does not act as L_s. With 1 nH in vdd and vss the supply loop resonates below the band and adds a negative input resistance. This held: with one shared ground wire the first cut had abs(S11) of 1.004 at 0.83 GHz and mu of -0.84 at 0.63 GHz.
     - blocks mu
     - Every bench has a 1 nH ground bondwire between vss and the bench ground. L_s and the tap's shunt capacitor return to their own pin vss_rf (see the third review, fault 1), and the bulk decoupling is damped.
     - rows mu, mu_prime and s11 at every corner
   * - 2
     - Wires from the core to the coils and the load have no capacitance once the core is drawn, and 50 fF on the L_g wire at ss_cold takes S11 to about -6.5 dB. This held for the plan.
     - blocks s11
     - spice/lna.spice carries 50 fF on the wires to L_g, L_s and the tank, and keeps them after the core is drawn. The input network was sized with them in place.
     - row s11 at every corner (-11.6 dB at ss_cold)

Review of the ground return and supply damping
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - One shared 1 nH ground wire makes the amplifier potentially unstable at every corner, whatever the decoupling: at 700 MHz the vss bounce adds about -59 ohm to the input against 52 ohm of positive terms. Only 0.05 nH of common ground passes.
     - blocks mu
     - L_s, the tap's shunt capacitor and the wire loads of the gate and source wires return to vss_rf, a pin of their own whose bond inductance is counted in L_s (0.35 nH, which needs parallel bonds or a down-bond). Only decoupling, bias, trim switches and substrate stay on vss.
     - rows mu and mu_prime at every corner, with the ground wire in every bench
   * - 2
     - With L_s sized as before, the ground network detunes input and tank, and S21 at ss_cold falls below 10 dB.
     - blocks s21
     - L_g, L_s, the gate-source MIM and the tap were sized with both bondwires and the decoupling in the bench.
     - rows s21, s11 and qs at every corner
   * - 3
     - With 20 pF undamped beside the damped 40 pF, the supply loop peaks at 14.8 ohm near 500 MHz, a Q near 2, not 1.
     - costs margin
     - None yet. The damping resistor is sized by hand, and the loop no longer reaches the input through the ground.
     - pending supply_damping: a recorded AC run of the vdd-to-vss impedance at every corner

Review of the package, the corners and the bias
-----------------------------------------------

Runs of the first cut with the project's own decks at the kit's settings found the cases below. The lock then gained two corners (ff_cold and ff_hot_rchigh), and the architecture a table of the package, pads and returns. The change that answers them (pads and bonds in every bench, input and output networks sized again, M2's gate on a cascode bias, a new port vss_tap for the tap's ground bond) went to a fresh reviewer with the specification and the changed plan only, whose faults follow as R1 to R7. Figures in the Failing case column are from those runs, or from the reviewer's own hand calculations and decks (R1 to R7). Figures in the Fix column are from the signoff run that `make test` makes on the extracted core (build/signoff/partrack_lna/spec/values.csv and the logs beside it) or from the record in runs/ that they name, unless they say that they come from a run made by hand. The 38 fF of case 4 is the extraction's, from `signoff run signoff/lna_core.toml`.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The input pad sat at rfin, outside the loop, though L_g is off chip. With 100 fF at ``in``: S11 -2.3 dB, S21 8.8 dB and Q_s 1.16 at tt; retuning L_g alone gave S11 -7.2 dB at best with mu 0.81.
     - blocks s11, s21
     - ``in`` carries the pad and ESD (100 fF) and a 40 fF wire. The input loop was sized again with them: M1 10 fingers of 5 um, no gate-source MIM, L_s 0.95 nH, L_g 15 nH (doc/design_notes.rst, Input match lost to the pad, and Match moved on the extracted core).
     - rows s11, s21 and qs at every corner
   * - 2
     - The tap's shunt capacitor C_b returned to an ideal ground. With a 0.5 nH bond of its own S21 fell to 9.73 dB at ss_cold and S22 to -2.7 dB; sharing L_s's path gave mu 0.84 at 3.35 GHz.
     - blocks s21, mu
     - C_b returns through a pad of its own, vss_tap, with a 1 nH, 0.1 ohm bond. The tap was sized again with it (C_a 1.0 pF, C_b 0.8 pF).
     - rows s21, mu and mu_prime at every corner
   * - 3
     - L_s of 0.35 nH with the package was less than one bondwire. With 0.6 nH Q_s fell to 1.93 and S21 to 13.1 dB.
     - blocks qs
     - L_s is 0.3 nH on chip (Q 10) from the core to the vss_rf pad, then two 1 nH downbonds to the paddle at Q 10, coupled by k 0.3 (0.65 nH), all in the benches.
     - rows qs and s11 at every corner
   * - 4
     - C_blk's met3 bottom plate sat on the gate, about 38 fF to substrate, giving S11 -5.7 dB and Q_s 1.81.
     - blocks s11
     - C_blk's top plate is on the gate, so the bottom plate loads the pad, where the match counts it. The schematic budgets it as 38 fF to substrate, the figure that the extraction of the drawn core gives, and C_a's bottom plate as 8 fF at rfout.
     - rows s11 and qs on the extracted core
   * - 5
     - A tank pad would swing 0.46 V above vdd at -15 dBm and be clamped.
     - blocks linearity
     - L_d (3.5 nH, Q 10) is an on-chip spiral outside the core with 200 fF to substrate, half at each end, so tank is no pad.
     - rows iip3 and amplify at every corner
   * - 6
     - IIP3 read -9.74 dBm at ff_cold, 0.26 dB of margin.
     - costs margin
     - M1's drain-source voltage no longer falls with vdd, and M1 runs at 0.3 mA a finger. On the extracted core IIP3 is -6.94 dBm at ss_cold, the worst corner, and -3.31 dBm at ff_cold.
     - rows iip3 and iip3_stretch; runs/iip3_mismatch.md at ff_cold
   * - 7
     - The bias followed the supply: 3.44 to 4.48 mA over 1.7 to 1.9 V at tt.
     - costs margin
     - vcas for M2, replica cascodes in the beta multiplier and a long low-threshold mirror (doc/design_notes.rst, Bias followed the supply).
     - make supply-sweep, runs/supply_sweep.md
   * - 8
     - Q_s left 2.0 to 2.5 at crossings: 1.947 at ff, 1.9 V, -40 C, passives high, and 2.476 to 2.496 at ff, 1.7 V, 105 C, passives low.
     - blocks qs
     - Without the gate-source MIM, Q_s no longer moves with the MIM corners. It is 2.17 to 2.34 over the 28 crossings on the extracted core.
     - row qs at every corner; make crossings, runs/crossings.md
   * - 9
     - S21 spread 3.08 dB over the crossings.
     - blocks gain_spread_db
     - The gain spread is 0.93 dB over the five corners and 1.44 dB over the 28 crossings, on the extracted core.
     - goal gain_spread_db; runs/crossings.md
   * - 10
     - A two-tone record that had not settled gave a figure 2 dB low with no error.
     - blocks iip3
     - measure.twotone fits each half of the window and fails the record when a tone differs by more than 0.05 dB between them.
     - tests/test_twotone.py (a 3 ns switch-on measured from 2 ns fails)
   * - R1
     - The 175 fF at ``in`` returned to vss, whose bond carries the output current: mu 0.85 to 0.96 near 1.7 GHz at every corner.
     - blocks mu
     - The input pad's ESD and wire return to vss_rf. The same fault held on the project's benches (doc/design_notes.rst).
     - rows mu and mu_prime at every corner
   * - R2
     - A standard-threshold mirror 2 um long needs 1.13 to 1.21 V of V_SG, so MB's cascode cannot saturate at 1.7 V, and the current still rose 9 to 21% over the supply range.
     - costs margin
     - Low-threshold mirror, 384/2 um. From 1.7 to 1.9 V the core current changes by 4.0% (tt) and 5.7% (ff_cold) of its 1.8 V value, so the 5% aim is still missed at ff_cold.
     - runs/supply_sweep.md
   * - R3
     - vcas of 1.5 V gives M1 only 0.48 V, and the PMOS feeding vcas had 0.07 V at ss_cold, 1.7 V.
     - costs margin
     - M1's drain-source voltage is 0.42 to 0.76 V over the corners (vds_m1 of the sparam bench), against a V_dsat of 0.13 V at ss_cold in an operating-point run made by hand on the schematic, and M2 is twice as wide for a lower V_GS.
     - sparam prints vds_m1 at every corner
   * - R4
     - MA at V_DS 0.84 to 1.0 V against M1 at 0.51 to 0.62 V: the replica ratio moved 0.81 to 0.93 over the corners.
     - costs margin
     - MAC, a replica of two M2 fingers on vcas, sits above MA with the diode taken from its drain, so MA sees M1's drain-source voltage.
     - rows s21 and gain_spread_db
   * - R5
     - C_t is now M1's own gate capacitance, so the architecture's C_t window (0.261 to 0.326 pF) no longer sets Q_s, and a pad 55% larger than estimated moves S11 from -11.7 to -4.3 dB.
     - costs margin
     - The qs row is measured as the gate-source swing over the source's open-circuit voltage, which holds with the pad in the loop. The sensitivity stays, since there is no input trim: with L_g fixed, 30% less pad capacitance takes S11 to -7.93 dB at ff_hot, and 30% more takes Q_s to 1.99 (runs/pad_sweep.md). L_g, a board part, must be chosen again once the pad cell is extracted.
     - row qs at every corner; make pad-sweep, runs/pad_sweep.md (pending pad_estimate)
   * - R6
     - The bias branches draw (1 + 1 + 0.25) / 10 = 22.5% of the core current, against the aim of 10%.
     - cosmetic
     - None. The replica must run at M1's current density, and the supply power at tt is 5.9 mW.
     - row power
   * - R7
     - The tap's bond was modelled at 0.1 ohm but the downbonds at Q 10, and at the tap's resonance with its bond (5.6 GHz) mu is 1.004 only through that 0.1 ohm, in a dip narrower than the sweep's step.
     - costs margin
     - None yet. The bond models follow the architecture's table (Q 10 for the coils and L_s, 0.1 ohm for the other bonds). A sweep from 4.5 to 7.5 GHz in 1 MHz steps, run by hand on the schematic at the five corners, gives mu of at least 1.00396 (at 5.20 to 5.85 GHz), so the margin holds on that bond loss alone.
     - rows mu and mu_prime; no recorded fine sweep yet (pending tap_resonance)

Review of the modes
-------------------

The Modes section of the plan went to a reviewer who had the specification and the plan only, and its five findings (M1 to M5) were folded into the plan before the modes were designed. A review of the drawn core by two more readers found L1. Before the modes were drawn, a fresh reviewer who had only the specification, the plan and the circuit plan of the modes hunted faults in headroom, the match in both modes, start-up from en, leakage, settling and the de-Q switch, by hand calculation and small decks of the kit's devices, and found M6 to M9. Failing-case figures are the reviewers' own. Fix figures are from the signoff run that `make test` makes (build/signoff/partrack_lna/spec/values.csv and the logs beside it) on the extracted core, with lna_load as a schematic, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - M1
     - The de-Q resistor is worth 0.6 to 0.7 dB, not 1.3 dB, and degeneration compresses the g_m lever, so 1.5 times the g_m reaches only 13.9 to 15.2 dB in high gain from the 12.31 dB corner.
     - blocks s21_hg
     - The step was budgeted at 1.7 times the g_m, which the device does not have (M6). High gain takes 1.5 times the current and switches the de-Q resistor out. S21 in high gain is 13.67 to 15.27 dB, 15 dB being met at ff_cold only, and s21_hg stands out of reach.
     - rows s21_hg and power_hg; the attempts record left the tree when the load gave the step (doc/design_notes.rst, High-gain step far short of its budget)
   * - M2
     - With only the de-Q switch inverted, a design with margin still gives 15.5 dB in high gain at tt, so the first mode fault would pass.
     - fault not caught
     - The fault is the high-gain arm of Rb switched by the complement of hg (tests/faults/hg_arm_inverted.patch, schematic and layout). Since s21_hg misses on the clean design, the fault is pointed at current_hg, the high-gain supply current at tt (4.5 mA or more), which the fault takes from 5.25 to 3.66 mA. On a copy with the fault, hand runs of the sparam bench on the extraction, made before the L_s strap was shortened, read S21 in high gain of 13.25 dB at tt (13.97 dB clean in that design's signoff run) and 12.69 dB at ff_hot_rchigh (13.31 dB clean).
     - fault hg_arm_inverted on spec:current_hg
   * - M3
     - A switch in series with Rdeq or a re-centred input lifts the quartered-Rdeq fault above the 11 dB rows.
     - fault not caught
     - A bench of lna_load alone reads the conductance at its tank port with rfout unloaded. Clean, 0.77 to 0.83 mS in normal mode and 0.13 to 0.35 mS in high gain; with the quartered resistor, 1.83 to 2.17 mS in the fault run. The faulted model gain is recorded in doc/design_notes.rst.
     - fault deq_quarter on spec:load_conductance; rows load_conductance and load_conductance_hg
   * - M4
     - With no kick from en, the gain 2 us after the change equals the final feed-through gain, so the settling rows pass an amplifier that never biases.
     - start-up from en unshown
     - The settling benches also hold the final gains (10 dB normal, 15 dB high gain) and, for wake, the supply current after en rises (1 mA or more). The start-up's kick is held off in power-down and released by en. The lowest wake current is 2.29 mA (ss_cold).
     - rows mode_settle_normal, mode_settle_hg, wake_gain and wake_current
   * - M5
     - 6 us of a 2.44 GHz tone is about 290,000 time points, and the model bench would run both benches again.
     - costs CI time
     - The tone is switched on in 36 ns bursts, and a gated 25 GHz pacer on a bare capacitor holds the time step near 5 ps only inside them. mode_settle and wake take about 40 s and 20 s a corner. The model's time constants come from a 10 us transient with no tone (benches/settle_tc.sp).
     - CI time
   * - L1
     - M1's fingers were contacted at one end, about 54 to 75 ohm of gate resistance, and no figure counted it. Put into the extraction it gave NF 2.76 to 2.90 dB at tt and Q_s 1.95 to 2.12.
     - blocks nf_stretch and qs
     - Every finger of M1 and M2 is contacted at both ends, and M1 is 20 fingers of 2.5 um with the replicas resized alike. scripts/gate_resistance.py computes 7.38 ohm for M1 from the drawn fingers and the kit's tech file, and it is simulated at the core's input in every bench. M2's 10.73 ohm was simulated once by hand (doc/design_notes.rst, Gate resistance counted nowhere).
     - rows nf and qs at every corner; tests/test_gate_resistance.py
   * - M6
     - M1's transconductance flattens near 22 mS at tt and 18 mS at ff_hot, so the planned 30 mS does not exist at any current. A toy of the whole amplifier gave 13.55 to 15.30 dB in high gain. The reviewer proposed setting s21_hg near 13 dB.
     - blocks s21_hg and mode_settle_hg
     - Confirmed on the project's benches. The row was not eased. Three attempts (the design, more current, and every lever together) reach 15.36 dB at best at one corner (ff_cold) and 13.70 dB at best at their worst corner, on the schematic. The design's arm gives 13.67 to 15.27 dB extracted. s21_hg and mode_settle_hg stand out of reach with their best figures.
     - rows s21_hg and mode_settle_hg, now met through the load (Review of high gain through the load); the attempts record left the tree
   * - M7
     - The PMOS feeding vcas has only 0.15 V or less at some corners, under its own V_dsat, so in high gain vcas follows vdd and M1's drain-source voltage falls.
     - costs margin
     - RCH halves RC in high gain, so vcas falls as the current rises. In operating-point runs by hand on the extraction, that PMOS keeps 0.30 to 0.43 V in high gain and 0.25 to 0.33 V in normal mode, and M1 keeps 0.34 V or more (ss_cold, high gain).
     - sparam prints vds_m1 in both modes at every corner; runs/crossings.md
   * - M8
     - The 20/0.15 um de-Q switch has 145 to 193 ohm on, not 60 ohm, so the tank sees 1.76 kohm in normal mode.
     - cosmetic
     - Rdeq was shortened to 1.5 kohm, so it and the switch together give 1.67 kohm, and the switch stays at 20 um to keep its off capacitance on the tank near 10 fF.
     - rows load_conductance and load_conductance_hg
   * - M9
     - With a step of only 0.7 to 2 dB, a 0.5 dB window at 2 us passes a settling time constant up to 1.4 to 5.5 us, 7 to 27 times the design's.
     - costs margin
     - The final gains come from bursts 5.9 us after each change, so a slow tail shows at 2 us. The measured errors at 2 us are 0.002 dB (mode change) and 0.02 dB (wake), and the model bench measures the time constants themselves (tau_hg_us and tau_wake_us) at every corner.
     - rows mode_settle and wake; model bench

Review of high gain through the load
------------------------------------

The first high-gain design missed s21_hg by up to 1.3 dB, because the tank's own loss was mostly the coil's and the de-Q switch took out only 15% of it. The plan's High gain section was then rewritten on the load's lever and read with the specification and the plan only; its findings H1 to H5 are below with what the design does about each. Before lna_load was drawn, the one-page circuit plan of the new load (a 5 nH coil, the tap, the trim and Rdeq re-sized, the bias replicas four times larger, RCH removed) went to a fresh review pass that had only the specification, the architecture and that plan. It hunted faults by hand estimates and by small decks of its own on the kit's models, with an idealised core, and found P1 to P5. Failing-case figures are those reviews' own. Fix figures are from the signoff run that `make test` makes on both extracted cells (build/signoff/partrack_lna/spec/values.csv), unless they name a hand run or a record.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - H1
     - The tank's capacitance did not close at 6 nH: a 6 nH spiral has 131 fF a side or more, not the 100 fF assumed, and a tap at the geometric mean then centres the tank near 2.30 GHz.
     - blocks s21_hg, s22_hg
     - The coil's capacitance is computed from a stated octagon on met5 and the kit's metal figures: 5.02 nH with 206 fF at each end. L_d is the largest coil that still resonates at 2.442 GHz with the tap, the trim at code 4 and M2's drain. S21 in high gain is 15.51 to 17.10 dB.
     - scripts/load_coil.py (make load-coil) and tests/test_load_coil.py; rows s21_hg and s22_hg at every corner
   * - H2
     - S22 of -10 dB over the band needs the tank's centre within about 3.2% of 2.442 GHz, and the MIM share alone moves it about 3.5% over the corners.
     - blocks a -10 dB row
     - Rows s22 and s22_hg hold -8 dB, as S11 does, with -10 dB aimed. With C_a at 15.75 um the extracted cells read -9.08 dB in high gain at ss_cold and ff_hot_rchigh, where the added capacitance of the drawn load had pulled the centre down. C_a at 15.25 um gives -10.09 dB or lower in normal mode (ff_cold) and -10.51 dB or lower in high gain (ff_hot_rchigh).
     - rows s22 and s22_hg at every corner; S22 at every code in runs/trim_sweep.md and runs/trim_sweep_hg.md
   * - H3
     - The de-Q switch had no budget. Its on-resistance beside the branch moves normal gain, and off, its inner node follows the tank, so a PMOS at vdd forward-biases near 0.67 V of swing.
     - costs margin, may set compression
     - MDQ reads 171 to 216 ohm on and Rdeq 0.99 to 1.48 kohm over the corners (operating-point runs by hand on the schematic), 11 to 16% of the branch. In a one-tone sweep at tt in high gain (hand run of benches/compress.sp with the tank's peak printed, schematic), the tank passes 0.6 V above vdd near -20 dBm of input, and the gain is 0.43 dB down at -16 dBm and 1.15 dB down at -13 dBm. A bootstrapped switch (50 kohm in its gate, 500 kohm in its well) gave back only 0.15 dB at those levels, so the switch stays as it is and the datasheet gives high gain's compression.
     - rows s21, s21_hg, load_conductance and load_conductance_hg; the hand runs are not recorded
   * - H4
     - A one-tone sweep to 3 dB of compression at 1 dB a run is about 9 minutes a corner, above the model bench's 6.
     - costs CI time
     - The README gives each bench's time a corner from the CI run. No bench was added; the mismatch rows at ss_cold and ff_hot_rchigh reuse the sparam bench.
     - CI under 30 minutes
   * - H5
     - With the step from the de-Q switch, the fourth Rb arm is worth about 0.5 dB, so s21_hg alone would not catch the inverted arm.
     - fault not caught
     - current_hg stays while the arm exists, now 7.0 mA or more against 7.70 mA in high gain and 5.38 mA in normal mode at tt. The de-Q switch's gate on the complement of hg is the new mode fault.
     - faults hg_arm_inverted (spec:current_hg) and deq_gate_inverted (spec:s21_hg)
   * - P1
     - The plan's tank table counted lna_load with rfout unloaded (265 fF). With rfout on 50 ohm and the pad the tap presents 411 fF, and the review's deck then centred the tank at 2.554 GHz at code 4 with a trim range of only plus or minus 1.9%.
     - costs margin
     - The tank is centred on the project's own benches, not on the table: S21 peaks and S22 of every code are in the trim sweeps, in full at tt and ff_hot_rchigh, with the code nearest 2.44 GHz named at every corner. About code 4 the bank moves the S21 peak by +24 and -17 MHz at tt (+1.0% and -0.7%), narrower than the plus or minus 2.5% of the plan. The rows hold at code 4 at every corner regardless. The trim units were cut from 3.75 to 2.2 um so that the switches reach Q 17 at code 7 at ff_hot_rchigh (28 at tt, hand AC runs of the bank alone on the schematic), which leaves 63 to 80 fF between codes 0 and 7.
     - runs/trim_sweep.md and runs/trim_sweep_hg.md (S21 peak and S22 at every code)
   * - P2
     - mu' was shown only at the default code, 0.005 above 1, and the review's deck lost 0.015 of it from code 4 to code 7 in high gain.
     - may block mu_prime_hg
     - mu and mu' are recorded at codes 0, 4 and 7 in both modes at every corner on a 1 MHz grid from 4 to 8 GHz, and at every code in the trim sweeps. R_tap went from 3 to about 10 ohm (doc/design_notes.rst, mu' below 1 near 5 GHz in high gain).
     - runs/stability_fine.md; rows mu, mu_prime, mu_hg and mu_prime_hg at every corner
   * - P3
     - MIM is about half of the tank's capacitance, and with the coil's capacitance 10% high at the high-capacitance corners the review's deck put S22 in high gain at -7.67 dB at ss_cold.
     - may block s22_hg
     - See the hand runs of the coil's spread below the table. The tank trim is there to recentre what the corners do not model, and the coil's capacitance is one of those.
     - hand runs of the sparam bench with cld moved (not recorded); runs/trim_sweep_hg.md
   * - P4
     - Off, MDQ's inner node rose 0.51 V above vdd at ff_hot in the review's deck, and its conductance rose from 0.023 mS at small signal to 0.096 mS at 0.67 V of tank swing.
     - costs margin near compression
     - As H3: measured, and the bootstrap that the review proposed was tried and gave back 0.15 dB near compression, so it was left out. No small-signal row moves, because the swing at the rows' drive levels is about 0.17 V.
     - hand runs of benches/compress.sp (not recorded)
   * - P5
     - The replicas are kept at M1's current density, so the bias branches carry about 2.4 mA of 5.4 mA, and normal mode draws 9.8 mW against the first plan's 6 mW at tt.
     - costs power
     - Kept. The replicas' mismatch had set the guaranteed gain at ss_cold (15% sigma of the current over 16 samples in the first design's review). With four times the area the supply current's sigma over 16 samples at ss_cold is 7.3% on both extracted cells (a hand run of the powerup bench, 2.93 to 4.05 mA), and the lowest sample of the guaranteed gain there is 13.34 dB. Supply power is 9.68 mW in normal mode and 13.85 mW in high gain at tt, against 30 mW.
     - rows power, power_hg, startup_mismatch and s21_guaranteed_mismatch

The coil's spread for P3 was run by hand on both extracted cells with the sparam bench and cld, the coil's capacitance at each end, moved from its 206 fF (not recorded). With cld 16% high at the high-capacitance corners, S22 in high gain reads -8.40 dB at ss_cold and -8.35 dB at ff_hot_rchigh, and S21 in high gain 15.43 and 15.26 dB. Tank code 2 brings S22 back to -9.65 and -9.53 dB there. With cld 11% low at the low-capacitance corners, normal-mode S22 reads -8.97 dB at ff_cold and -9.14 dB at ff_hot, and code 6 brings it to -9.57 and -9.75 dB. Every row still holds at the default code in these cases, and the trim recovers most of the aim.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - D1
     - The input rating covered M1's gate-source peak only; M2's drain-source peak passes 1.8 V 4 to 11 dB below it at every corner, both modes.
     - misstates a rating
     - Rating now covers M1 only.
     - extracted hand runs, not recorded
