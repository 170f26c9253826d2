Design notes
============

Failures met while designing, each with its symptom, cause and fix. Figures are from the schematics, at tt unless a note names another corner, from runs of the project's benches made by hand during the design with `signoff sim signoff/partrack_lna.toml BENCH --corner C` on the circuit as the note describes it before its fix. Those runs are not recorded in runs/. Figures after a fix are those of the signoff run that `make test` makes (build/signoff/partrack_lna/spec/values.csv).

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
