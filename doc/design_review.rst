Design review
=============

Before design work the plan went to reviewers who had only the requirements and the plan. A second set of cases was found later by reading the plan and the specification, and the change of the ground return that answers them went to a fresh reviewer, with the specification and the changed plan only, before it was built. Each review worked concrete cases by hand or with idealised small-signal models and reported only faults that could be shown. The tables keep the failing case, its severity, what was done and the test or run that now shows it. No limit was eased for any of them. Figures in the Failing case column are the reviewers' own hand estimates, except where a case says that it held, which gives a figure of a bench run made by hand at tt on the schematic before the fix (not recorded). Circuit figures in the Fix column are from the schematic, from the signoff run that `make test` makes (build/signoff/partrack_lna/spec/values.csv), except the gate capacitance per micrometre, from an AC run at the gate made by hand at tt (doc/design_notes.rst, Q_s stuck near 2.0).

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
