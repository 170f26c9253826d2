partrack-lna datasheet
======================

partrack-lna is a 2.4 GHz low-noise amplifier for the receiver of an industrial wireless sensor node on SKY130. It is a single-ended cascode with inductive source degeneration, from a 50 ohm antenna port to a 50 ohm mixer port. A beta-multiplier bias built on a replica of eight fingers of the input device holds its transconductance constant over process, supply and temperature, so gain and IIP3 do not sag together when the part is slow and cold. The input network is sized for Q_s between 2 and 2.5, which bounds the gate-source swing and so the third-order product.

The IP is the drawn core lna_core, the drawn tuned load lna_load and three coils: L_g on the board, L_d as an on-chip spiral outside the drawn cells, and L_s on chip with the downbonds of vss_rf. The coils are lumped models of Q 10, and L_d's inductance and capacitance to substrate are computed from its stated geometry (scripts/load_coil.py).

Two static pins select the mode. hg high gives high gain: the de-Q resistor is switched off the tank and a fourth arm on the bias resistor raises M1's current about 1.5 times, for 1.35 to 2.11 dB more gain (15.51 dB or more at every corner) and up to 0.11 dB less noise. en low powers the amplifier down to a leakage of about 2 nA at tt, and en rising wakes it within 1 us (Modes, from ``make signoff`` on both extracted cells).

Block diagram
-------------

::

   rfin --- L_g 14.5 nH (board, Q 10)                      vdd (1 nH bond)
             |                                             |
            in (pad: 100 fF ESD, 40 fF wire, to vss_rf)    L_d 5.02 nH spiral (Q 10, 206 fF a side)
             |                                             |
            R_g 7.4 ohm, M1's gate resistance              |
     +-------|---------------- lna_core -------------------|----+
     |      Cblk 3.9 pF                             tank --+----|---- lna_load
     |       |                                             |    |     Rdeq 1.2 kohm, de-Q switch to vdd
     |     gate --- M1 50/0.15 --- M2 100/0.15 ------------+    |     Ca 0.47 pF --- rfout (pad, 100 fF)
     |       |      20 x 2.5 um     gate on vcas                |     Cb 0.4 pF + Rtap 10 ohm --- vss_tap
     |     Rfeed 55 kohm           trim bank on tank            |
     |       |                                                  |
     |     beta multiplier on replicas of 8 M1 and M2 fingers,  |
     |     Rb trimmed by bias_trim, fourth arm on hg,           |
     |     start-up, power-down on en, 60 pF decoupling         |
     +--------------|-------------------------------|-----------+
                   src                             vss (1 nH bond)
                    |
                    L_s 0.1 nH strap on chip (Q 10)
                    |
                  vss_rf (pad) --- two 1 nH downbonds, k 0.3, to the paddle

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Type
     - Function
   * - rfin
     - RF input
     - antenna side of L_g, 50 ohm
   * - rfout
     - RF output
     - 50 ohm, AC-coupled by the tap Ca
   * - vdd
     - supply
     - 1.7 to 1.9 V, through a 1 nH bond
   * - vss
     - ground
     - decoupling, bias, trim switches and substrate, through a 1 nH bond
   * - vss_rf
     - ground
     - return of L_s and of the input pad's ESD, two 1 nH downbonds to the paddle
   * - vss_tap
     - ground
     - return of the shunt tap Cb, its own 1 nH bond
   * - tank_trim0..2
     - static input
     - tank capacitor code, binary, default 4 (100b)
   * - bias_trim0..2
     - static input
     - bias resistor code, binary, default 4 (100b)
   * - hg
     - static input
     - high gain when high, default low
   * - en
     - static input
     - enable, power-down when low, default high

The trim and mode pins are CMOS levels referred to vss and must not change while the amplifier receives, except that hg and en may change between receive slots (Modes). The defaults are the levels at which the figures are given. Nothing inside the cell sets them, so every static pin must be driven while vdd is up. A pull-up on en would draw its current in power-down, against the 1 uA budget, and a floating en leaves the amplifier neither on nor off: with en at 0.9 V the supply current reads 5.05 mA at tt and 6.27 mA at ff_hot (hand runs of the powerup bench on both extracted cells). Every figure below is at the default codes 4 and 4, in normal mode, unless it names another code or mode.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.7 to 1.9 V
     - 1.8 V typical
   * - Junction temperature
     - -40 to 105 C
     -
   * - Source and load
     - 50 ohm
     - both RF pins are AC-coupled on chip (Cblk, Ca)
   * - Band
     - 2.400 to 2.4835 GHz
     - centred at 2.44 GHz
   * - Package
     - bonds of 1 nH, the vss_rf pair at Q 10 with k 0.3
     - as every bench models them

The corners of the sign-off are these. Resistors and capacitors follow the kit's res and cap corners.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 16 40

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 25
     - nominal
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high
   * - ff_hot
     - ff
     - 1.9
     - 105
     - low
   * - ff_cold
     - ff
     - 1.7
     - -40
     - low
   * - ff_hot_rchigh
     - ff
     - 1.7
     - 105
     - high

Performance
-----------

The table holds every row of the specification at the five corners, from one run of ``make signoff`` (``signoff run signoff/partrack_lna.toml``, which CI makes too) on revision 1545d50. "extracted" means the benches simulated the capacitance-only extraction of the drawn lna_core and lna_load together with the lumped coils, pads and bonds of spice/lna.spice and benches/package.spice. "model" means the real-number model, fitted at that corner by the model bench from runs of the same extracted netlists. An empty cell is a corner that the row does not ask for: the mismatch rows run 16 samples at tt, the guaranteed gain's mismatch row at ss_cold and ff_hot_rchigh, and the supply power is budgeted at tt only. The table is written by scripts/datasheet_table.py from that run's values and logs.

.. include:: datasheet_figures.rst

The gain spread across the corners, the highest S21 less the lowest, is 1.03 dB against a limit of 3 dB (goal gain_spread_db of the same run). Every binding row is met. Both stretch rows are met at every corner, IIP3 (-7 dBm or more) with -6.20 dBm at ss_cold and NF (3 dB or less) with 2.97 dB at ff_hot_rchigh. The guaranteed gain of this datasheet is 11 dB at every corner, held by the project's rows s21_guaranteed and model_gain_guaranteed of the same run (13.95 and 13.94 dB at the lowest corner, ss_cold), and over 16 mismatch samples at ss_cold and ff_hot_rchigh by s21_guaranteed_mismatch (13.34 dB at the worst sample, ss_cold).

Over those 16 samples at ss_cold the supply current spreads from 2.93 to 4.05 mA, with a sigma of 0.258 mA (7.3%) about 3.52 mA nominal (a hand run of the powerup bench with ``--samples 16`` on both extracted cells). The replicas of the bias are four times the area of the first design's for this, and the schematic of the same design gives only 4.1%, because the extraction writes every finger as its own device with its own mismatch draw. Wake-up and the mode change were run without mismatch, so their figures are nominal.

The third and fourth tables give high gain, power-down, the mode change and wake-up from the same run (Modes). The highest S22 over the band is -10.09 dB or lower in normal mode (ff_cold) and -10.51 dB or lower in high gain (ff_hot_rchigh), with -8 dB as the limit and -10 dB as the aim, and S12 is -28.5 dB or lower over the whole band in both modes. S21 varies by 0.10 to 0.39 dB over the band in normal mode and by 0.10 to 0.58 dB in high gain, the most at ff_hot_rchigh, where the tank sits lowest (figures for information of the same run).

.. image:: plots/sparam.png
   :alt: S21, S11 and S22 against frequency at the five corners

S-parameters from 1 to 4 GHz at the five corners, the sparam bench of ``make plots`` on both extracted cells. The shaded band is 2.400 to 2.4835 GHz.

.. image:: plots/noise.png
   :alt: noise figure against frequency at the five corners

Noise figure from 1.64 to 3.24 GHz, the noise bench of ``make plots`` on both extracted cells, with a noiseless 50 ohm source and load and the 290 K reference of the noise figure.

Modes
-----

The mode pins are static levels that the SoC changes between receive slots.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - hg
     - en
     - Mode
   * - low
     - high
     - normal: every row of the specification, the figures of Performance
   * - high
     - high
     - high gain: the de-Q resistor is switched off the tank and the fourth arm of Rb is switched in (M1's current about 1.5 times)
   * - either
     - low
     - power-down: pbias is pulled to vdd, nbias and vcas to vss, and the start-up's kick is held off, so M1, M2 and the bias carry leakage only

High gain gives 15.51 dB (ff_hot_rchigh) to 17.10 dB (ff_cold) at the five corners, 1.35 to 2.11 dB over normal mode, at 13.85 mW at tt. The step comes from the load: with the de-Q resistor out, the 5.02 nH tank is loaded mostly by the coil's own Q-10 loss and by the 50 ohm load through the tap, and the fourth Rb arm adds 0.46 to 0.72 dB and takes 0.07 to 0.09 dB off the NF at every corner but ff_hot (0.02 dB there), for 4.2 mW at tt. Without it, in hand runs of the sparam bench on the schematic with the arm's switch held off, high gain at ss_cold and ff_hot_rchigh stands only 0.14 to 0.18 dB over its 15 dB row, so the arm stays. The 16 dB aimed for high gain is reached at tt, ff_hot and ff_cold. At ss_cold and ff_hot_rchigh the coil bounds it: a larger spiral would lose less, but its capacitance to substrate leaves too little for the trim and the tap (doc/design_notes.rst, Coil capacitance left out of the tank). NF in high gain is 1.87 to 2.86 dB, IIP3 -4.52 dBm or more, S11 -16.6 dB or lower, S22 -10.51 dB or lower, and mu and mu' stay above 1 at every corner. M1 keeps 0.55 V or more of drain-source voltage in high gain (ss_cold).

The de-Q switch MDQ is a PMOS from Rdeq to vdd with its well on vdd. Off, its drain follows the tank, and its drain junction starts to conduct once the tank swings about 0.6 V above vdd. In a one-tone sweep at tt in high gain on the schematic (a hand run of benches/compress.sp with the tank's peak printed, not recorded), the tank's peak passes 0.6 V above vdd near -20 dBm of input, the gain is 0.13 dB down at -20 dBm, 0.43 dB at -16 dBm and 1.15 dB at -13 dBm, so P1dB in high gain is near -13 dBm. A bootstrapped switch (gate and well through 50 and 500 kohm) gave back 0.15 dB at -16 and -13 dBm, so the junction costs little next to the input stage's own compression.

In power-down the supply current is 0.0018 uA at tt after a slow ramp, against 1 uA (row pd_current of ``make signoff``, extracted). At the other corners it is 0.00021 uA (ss_cold), 1.53 uA (ff_hot, against an aim of 20 uA), 0.00024 uA (ff_cold) and 1.48 uA (ff_hot_rchigh), and the highest of the crossings is 4.80 uA (fs, 105 C, 1.9 V), where no row binds (runs/leakage.md, ``make leakage``, extracted). The power-down switches and the replicas grew four times with the bias, and their leakage with them.

.. list-table:: Mode changes, same run
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Gain 2 us after, from its final value
     - Time constant, no tone
   * - hg rises or falls
     - 0.0011 dB or less (row mode_settle, 0.5 dB)
     - 0.19 to 0.34 us (row tau_hg, 0.5 us)
   * - en rises, supply up
     - 0.020 dB or less (row wake, 1 dB); 0.63 dB or less at 1 us
     - 0.33 to 0.64 us (row tau_wake, 1 us)

The gain is read from -30 dBm tone bursts before each change, 1 us (wake only) and 2 us after it, and 5.9 us after it as the final value (benches mode_settle.sp and wake.sp). The time constants come from the model bench's own transient with no tone (benches/settle_tc.sp), taken where M1's gate voltage and the supply current last cross 63% of their step, the slower of the two. The gate settles through the 55 kohm gate feed into the DC block. When en rises, the start-up kicks the beta multiplier out of its zero-current state as at power-up, and the supply current after wake-up is 3.52 mA or more at every corner (row wake_current), so the bias cannot stay dead. The start-up does not fire when hg changes: in hand runs of the mode steps with no tone on the schematic at tt, ss_cold and ff_hot, its kick node rose to 1.70 to 1.90 V after en rose and stayed under 20 mV through both hg steps. The cascode bias branch is scaled with the replicas so that vcas rises with nbias at the kick, and M1's gate then rises without overshoot (doc/design_notes.rst, Bias overshoot after en with the larger replicas).

Linearity
---------

IIP3 is taken from two tones of -30 dBm each at 2.440 and 2.460 GHz, from the DFT of a 50 ns window that starts 10 ns after the tones, on the worse of the two third-order products. On both extracted cells it ranges from -6.20 dBm at ss_cold to -2.50 dBm at ff_hot in normal mode, and from -4.52 to -1.85 dBm in high gain (tables above). Over 16 mismatch samples at ff_cold the samples read -5.99 to -4.15 dBm against -4.95 dBm nominal (runs/iip3_mismatch.md, extracted), and runs/iip3_extracted.md gives -3.86 dBm at tt.

.. image:: plots/twotone.png
   :alt: two-tone output spectrum at ss_cold

Output spectrum of the two-tone test at ss_cold, the corner with the lowest IIP3, the tone2 bench of ``make plots`` on both extracted cells.

The one-tone compression point is taken from the transistors at every corner in both modes. The model bench sweeps one tone from -40 to -3 dBm on both extracted cells in each mode, and P1dB, the available input power at 1 dB of compression, is interpolated between its points. It lies between -15.45 dBm (ss_cold) and -12.93 dBm (ff_hot) in normal mode and between -14.93 dBm (ff_cold) and -13.66 dBm (tt) in high gain (Real-number model, second table, from ``make signoff``). The model's own P1dB lies within 0.15 dB of the transistors' at every corner in both modes (row model_p1db, 1 dB), and its gain within 0.06 dB over the sweep to 3 dB of compression (row model_compression_error, 0.5 dB).

.. image:: plots/compression.png
   :alt: gain against input power, model and transistors

Gain against available input power in normal mode, the model (lines, Icarus) and the transistors of both extracted cells (markers), from ``make model-curves`` and ``make plots``.

Beyond 3 dB of compression the model saturates at 3.5 to 4.6 dBm of output and stays within 0.38 dB of the transistors down to -3 dBm of input, the end of their sweep (runs/model_curves.md, ``make model-curves``). A two-tone sweep of the model from -50 to -20 dBm per tone in the same record gives slopes of 2.95 to 3.07 dB/dB for the third-order products and 0.97 to 0.99 dB/dB for the tones, whose fit includes the first signs of compression at -20 dBm.

Absolute maximum ratings
------------------------

The ratings are the kit's device limits. The core and the load use the kit's 1.8 V devices (nfet_01v8, pfet_01v8), and the specification runs them from 1.7 to 1.9 V. No stress or lifetime simulation was made above 1.9 V, so 1.9 V is the highest supply that this datasheet covers.

At the RF input, M1's gate-source voltage swings with Q_s times the source voltage on top of its bias. The model bench records the peak of v(gate) - v(src) over each point of its one-tone sweep on both extracted cells, and the available input power at which that peak first reaches 1.8 V is the input rating. It is -7.7 dBm at ff_hot in high gain, the lowest of the corners, and -6.3 dBm or more in normal mode (ff_hot), from the sign-off run of the Real-number model's second table. This rating covers M1's gate-source voltage alone. M2's drain-source voltage carries the tank's swing above vdd and passes 1.8 V at much lower inputs, at or below the input P1dB at most corners (hand runs of the one-tone sweep on both extracted cells with v(tank) - v(d1) printed, not recorded), so no input level is rated for M2.

Stability
---------

mu and mu' (Edwards and Sinsky) stay above 1 from 10 MHz to 20 GHz at every corner, on the 10 MHz grid of the sparam bench. Their lowest values lie at the ends of the sweep. At low frequency mu tends to 1 over the magnitude of S22, and that magnitude tends to 1 because the output is AC-coupled. mu' falls towards 1 at 20 GHz.

Inside the sweep mu is lowest near 4.1 to 4.8 GHz, 1.055 (ff_cold, high gain) or more. A 1 MHz grid from 4 to 8 GHz at tank codes 0, 4 and 7 in both modes (runs/stability_fine.md, ``make stability-fine``, extracted) finds mu no lower than 1.080 in normal mode and 1.052 in high gain (ff_cold, tank code 7) and mu' no lower than 1.0068, at any corner. mu' is lowest at 8 GHz, the end of that grid, at every point. The shunt tap with its bond is series resonant near 8 GHz, and R_tap (about 10 ohm) damps it. At 3 ohm mu' had fallen to 0.99 near 5 GHz at ff_cold in high gain (doc/design_notes.rst).

.. image:: plots/stability.png
   :alt: mu and mu' less 1 against frequency

mu - 1 and mu' - 1 from 10 MHz to 20 GHz at the five corners, on a logarithmic axis that turns linear within 1e-6 of zero, the sparam bench of ``make plots`` on both extracted cells.

Trims
-----

Both trims are 3-bit binary codes on static pins. The figures come from runs/trim_sweep.md (``make trim-sweep``) and, in high gain, runs/trim_sweep_hg.md (``make trim-sweep-hg``), which run the sparam, noise and tone2 benches at every code of one trim with the other at 4, at the five corners, on both extracted cells.

The tank code switches MIM capacitors of about 10 fF a unit onto the drain tank. Each step lowers the S21 peak by about 6 MHz (at tt from 2.447 GHz at code 0 to 2.406 GHz at code 7), and S21 at 2.44 GHz moves by 0.37 dB at most over the codes at any corner, because the loaded tank is broad. The code that puts the S21 peak nearest 2.44 GHz is 1 at tt, 0 at ss_cold and ff_hot_rchigh and 7 at ff_hot and ff_cold. At ss_cold and ff_hot_rchigh, where the capacitors are high, code 0 still leaves the peak 24 and 38 MHz below 2.44 GHz. S22 over the band stays at -10.89 dB or lower over every code at ff_hot_rchigh and -13.10 dB or lower at tt, so the output match does not need the trim at the default corners. The rows hold at code 4 regardless (Performance). About code 4 the bank makes up for L_d from about 1.4% low to 2% high, and it restores most of the S22 aim when the coil's capacitance spreads by +16% or -11% (codes 2 and 6, doc/design_review.rst, P3).

The bias code trims the resistor of the beta multiplier. From code 0 to code 7 at tt, M1's V_GS rises from 0.922 to 1.008 V, S21 from 13.54 to 14.94 dB and IIP3 from -6.46 to -1.87 dBm, while NF falls from 2.58 to 2.39 dB. At ff_hot_rchigh code 0 takes NF to 3.11 dB, over the 3 dB stretch, and IIP3 to -6.58 dBm, and over both sweeps S21 at 2.44 GHz lies between 12.87 dB (ss_cold, code 0) and 15.38 dB (ff_cold, code 7), so codes below 4 should not be used to save current. No code of either trim takes mu to 1 or below at any corner (runs/trim_sweep.md, extracted).

In high gain (runs/trim_sweep_hg.md, extracted) the S21 peak sits lower, because the de-Q resistor no longer damps the tank's own susceptance, and each tank step moves it by about 7 MHz (at tt from 2.429 GHz at code 0 to 2.383 GHz at code 7). S21 at 2.44 GHz moves by 0.53 dB at most over the tank codes. At ff_hot_rchigh S22 runs from -14.31 dB at code 0 to -8.69 dB at code 7, so in high gain the high codes should not be used at the high-capacitance corners. The bias code moves high-gain S21 from 15.76 to 16.55 dB at tt and from 14.93 to 16.06 dB at ss_cold, where code 0 is the one point of the 80 that misses the 15 dB of s21_hg, and IIP3 from -5.98 to -2.55 dBm at ss_cold. No code takes mu to 1 or below in high gain.

.. image:: plots/trim.png
   :alt: S21 at 2.44 GHz against tank code and bias code

S21 at 2.44 GHz against the tank code (left) and the bias code (right) at the five corners, from ``make trim-sweep``.

Supply
------

The core draws 5.38 mA at tt (9.68 mW), 3.52 mA at ss_cold and 8.48 mA at ff_hot after a slow supply ramp from zero, and 7.70 mA at tt in high gain (13.85 mW) (powerup bench of ``make signoff``, extracted). The start-up brings the bias up at every corner and over 16 mismatch samples at tt. From 1.7 to 1.9 V the current changes by 4.0% of its 1.8 V value at tt and by 5.3% at ff_cold in normal mode, and by 3.7% and 5.7% in high gain (from the currents of runs/supply_sweep.md), against a design aim of 5%. No figure of the sparam, powerup or tone2 benches misses a row of normal mode at any of the 28 crossings of process, temperature, supply and passives. In high gain only S21 misses its 15 dB, at 2 of the 28 (14.84 and 14.88 dB at ss, 105 C, 1.7 V with the passives low and high), and high gain gives 1.15 to 2.19 dB more than normal mode at every crossing (runs/crossings.md). Supply power, which is budgeted at tt only, reaches 19.7 mW in normal mode and 33.9 mW in high gain at the worst crossing (ss, 105 C, 1.9 V, passives low), where the constant-gm loop raises the current against the low bias resistor.

The on-chip decoupling is 60 pF of MIM, 20 pF direct and 40 pF behind a 13 ohm damping resistor. With the two 1 nH supply bonds it forms one resonance, whose peak impedance between the chip's vdd and vss is 14.8 to 17.5 ohm at 603 to 632 MHz across the corners (runs/supply_impedance.md, ``make supply-impedance``, extracted), a point of its sweep at 100 points a decade. At 2.44 GHz the impedance is 2.6 to 3.0 ohm.

.. image:: plots/supply_impedance.png
   :alt: supply impedance against frequency

Impedance between the chip's vdd and vss with the bonds and the whole LNA in place, from ``make supply-impedance``.

Input pad and L_g
-----------------

The match depends on the capacitance of the input pad and its ESD, which is an estimate of 100 fF until the pad cell is drawn. With L_g at 14.5 nH, a pad 30% lighter takes S11 to -9.2 dB and a pad 30% heavier takes Q_s to 1.94 to 2.00 at every corner (runs/pad_sweep.md, extracted). L_g is a board part, so it must be chosen for the extracted pad. With the estimated 100 fF pad, any L_g from 13 nH (the lowest swept) to 16.5 nH keeps S21, S11, Q_s and mu within their normal-mode rows at all five corners, and 17 nH misses S11 and Q_s. A pad of 70 fF needs L_g of 14.5 to 17 nH, and a pad of 130 fF 13 to 13.5 nH (runs/pad_sweep.md, ``make pad-sweep``, extracted). High gain was not judged in that sweep.

Layout
------

lna_core is drawn by a Magic script with the kit's device generators. M1 and M2 are contacted at both ends of every finger. MA and its cascode are split in halves on either side of MB and MBC, right over M1, and MP1 in halves on either side of MP2, so each pair shares its centroid. The mode switches, the en inverter and the fourth Rb arm sit in the bias and start-up area. It measures 370.2 by 187.5 um, most of it the decoupling and the PMOS mirror, and ``signoff run signoff/lna_core.toml`` (part of ``make signoff``) reports an area of 69416 um^2 (lna_core.area_um2) and finds zero DRC errors (KLayout deck and Magic's full rules) and an LVS match against the schematic without wire loads.

lna_load is drawn by a second short Magic script (layout/lna_load.tcl). C_a and C_b sit side by side over Rdeq, MDQ has its own well under R_tap, a substrate ring ties the cell's substrate to vss, and tank and rfout run on met4 and met5. It measures 44.7 by 20.8 um (lna_load.area_um2, 928 um^2), and ``signoff run signoff/lna_load.toml`` finds zero DRC errors, an LVS match, and a tank-port conductance of 0.781 to 0.940 mS at the five corners (row load_conductance, 0.62 to 1.13 mS). Its extraction counts the m4 over m3 overlap under each MIM's top-plate contact (about 20 fF), which the MIM's own plate may partly screen, so the extracted load reads about 3% above its schematic. The coils and pads are outside both cells.

For integration, the same Magic run that writes each cell's GDS writes its LEF abstract (build/layout/lna_core.lef and lna_load.lef). Both are listed in the cells' configurations, and signoff's lef check passes on both in ``make signoff``: the size matches the layout, every pin lies on its own net's metal, and all metal is covered by a PIN or an OBS.

.. image:: lna_core_layout.png
   :alt: layout of lna_core

.. image:: lna_load_layout.png
   :alt: layout of lna_load

Real-number model
-----------------

model/lna_model.sv is a passband model in real numbers for system simulation. It is clocked at SAMPLE_HZ, takes the incident voltage wave x at rfin and gives the voltage y across a 50 ohm load at rfout. Each sample passes the input match, a compressive stage, a soft limit and the drain tank, then a fixed delay:

.. math::

   u = H_{in}(x + n), \qquad v = \frac{a_1 u}{\left(1 + k u^2\right)^{1/2}}, \quad k = -\frac{2 a_3}{a_1}, \qquad
   w = \frac{v}{\left(1 + |v/L|^{2S}\right)^{1/(2S)}}, \qquad y = H_{tank}(w)\, e^{-s D}

n is Gaussian noise of variance (F - 1) k T0 R0 SAMPLE_HZ / 2 from the instance's own seed (the source's noise belongs to the testbench). The stage v has exactly a1 and a3 as its first two terms, and for a positive a3 it is written with the power +1/2, so an expanding part expands. The soft limit L with smoothness S takes the gain on beyond the cubic to 3 dB of compression and saturates there. H_in and H_tank are second-order band-pass sections, bilinear with their centres prewarped and scaled to unit gain at 2.44 GHz, so a1 is the gain at 2.44 GHz. The model holds from 2.0 to 2.9 GHz. The fitted sections stay within 0.14 dB of S21 from 1.9 to 3.0 GHz at every corner in both modes, the band rows check the model itself at 2.0 and 2.9 GHz, and its group delay at 2.44 GHz (0.66 to 0.73 ns) is within 0.01 ns of S21's (band_fit_error_db, group_delay_ns and model_group_delay_ns of the sign-off run's model bench). It needs a clock of 50 GHz or more, exactly SAMPLE_HZ: it stops with an error when a clock period differs from 1/SAMPLE_HZ by more than 0.1%, or when SAMPLE_HZ is lower than 50 GHz. At 50 GHz the fifth harmonic of the band still lies under half the rate, and the model bench runs its mode steps there.

.. list-table:: Parameters, given at elaboration
   :header-rows: 1
   :widths: 26 74

   * - Parameter
     - Meaning
   * - A1, A3
     - small-signal gain (output volts per incident volt) and third-order coefficient (1/V^2)
   * - LIMIT_V, SMOOTH
     - soft limit L of the output in volts peak (0 for none) and its smoothness S (1 or more)
   * - NF_DB
     - noise figure at 290 K
   * - F_IN_HZ, Q_IN, F_TANK_HZ, Q_TANK
     - centre and Q of the input section and of the tank section
   * - the same nine with _HG
     - high gain
   * - A1_OFF
     - feed-through gain in power-down, through the normal sections, no noise of its own
   * - TAU_HG_S, TAU_WAKE_S
     - time constants of a change of hg, and of a change of en
   * - DELAY_S
     - delay D beyond the two sections
   * - F_CENTER_HZ, R0_OHM
     - centre of unit gain (2.44 GHz) and port reference impedance (50 ohm)
   * - SAMPLE_HZ, SEED
     - rate of the clock, and the seed of the noise, which each instance takes for its own

The pins hg and en pick the normal, high-gain or power-down set. On a change every coefficient, the sections' too, moves to the new set by first-order settling with the time constant of the pin that changed last. Stepping the sections' coefficients keeps them inside the triangle of stable second-order sections, because that triangle is convex.

The model bench (benches/model.py) fits both modes' sets and power-down's gain at every corner from its own runs of both extracted cells: S21 in both modes and with en low, .noise in both modes, a one-tone sweep from -40 to -3 dBm in both modes, the two-tone test in the row's mode, and the transient of the mode pins with no tone. a1, a3 and a fifth-order term come from a least-squares fit of the describing function to the points within 1 dB of the small-signal gain. L and S then minimise the largest gain error over the sweep up to its first point at 3 dB of compression or more, whatever the sign of the fifth-order term. The sections and D are fitted to S21 from 1.9 to 3.0 GHz, magnitude and phase, the section of lower Q taken as the input match. A1_OFF is the magnitude of S21 at 2.44 GHz with en low. The bench writes every parameter to model_parameters.txt in its run folder and prints them with the prefix set\_.

The model then runs in Icarus, noiseless for its tones as the transistor transients are: its one-tone sweep at the transistors' powers, one tone at 2.0 and at 2.9 GHz, the two-tone test, 4 us with no input for its noise figure, and, at 50 GHz, one run through an hg toggle, en low and en high again. The rows judge it against the transistors at the same corner, in the mode that signoff gives.

.. include:: datasheet_model.rst

Open items
----------

- The supply sensitivity of the bias misses its design aim at ff_cold (from the currents of runs/supply_sweep.md) after four attempts. It is no row of the specification.
- The 16 dB aimed for high gain is missed at ss_cold and ff_hot_rchigh (15.67 and 15.51 dB), bounded by the coil (Modes).

What was not run
----------------

- The coils are lumped inductors with a series resistor that gives Q 10 at 2.44 GHz. L_d's inductance (modified Wheeler formula) and its 206 fF to substrate at each end are computed from its geometry and the kit's metal figures. No EM simulation of L_d or of the bonds was made, and no coupling between the coils is modelled. The coil's capacitance was moved by +16% and -11% by hand at four corners (doc/design_review.rst, P3), not in CI.
- The extraction is capacitance only. Wire resistance inside the core is not extracted.
- The pads are not drawn. They are 100 fF estimates without an ESD device model.
- The gate resistance of M1 (7.38 ohm) is a computed resistor at the core's input. That of M2 (10.73 ohm), on vcas inside the core, was simulated once by hand and moved no figure by more than 0.02 dB, and is not in the benches.
- The mode pins were simulated with ideal 1 ns edges from the chip's vss. hg and en changing together, or during a slow supply ramp with en high, were not run.
- ngspice has no periodic steady-state analysis. The noise figure is a small-signal .noise at the operating point, devices are silent in transient, and no noise under a large signal or blocker was simulated.
- The model has no AM-to-PM conversion, and its sections hold from 2.0 to 2.9 GHz only. Its band was compared with S21 at 2.0 and 2.9 GHz in the rows and fitted from 1.9 to 3.0 GHz, and its compression with the transistors down to -3 dBm of input, the end of their sweep. The model was run at 50 and 200 GHz only.
- The model rows are judged at the five corners without mismatch samples. Mismatch was run on S21 and the start-up current at tt, on S21 at ss_cold and ff_hot_rchigh, on the supply current at ss_cold by hand, and on IIP3 at ff_cold (16 samples each). Wake-up and the mode change were not run over mismatch.
- No ESD, latch-up, electromigration or ageing check was made.
