Written by scripts/trim_sweep.py (`make trim-sweep-hg`). Do not edit by hand.

# Trim codes in high gain

The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code switches a binary bank of MIM capacitors (units of about 10 fF) onto the drain tank and so moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so the bias current. benches/package.spice drives the trim pins from the parameters tank_code and bias_code.

The sparam, noise and tone2 benches were run at the five corners with tank_code swept over 0 to 7 at bias_code 4, and with bias_code swept over 0 to 7 at tank_code 4, without mismatch samples, in high gain (hg 1), on revision 8392c82 of the project, copied at the start of the record (files fingerprint 8bd9f55dcf4b). Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. The figures are those that each run logged. The S21 peak is found over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, from a parabola through the highest point and its two neighbours. The lowest mu is taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. ✗ marks a figure that misses a row.

Every run is in high gain: hg is 1, so the fourth Rb arm RH is switched in and the de-Q resistor Rdeq is switched off the tank. The figures are judged against the high-gain rows of signoff/partrack_lna.toml (iip3_hg, mu_hg, nf_hg, s11_hg, s21_hg, s22_hg). The same sweeps in normal mode are in runs/trim_sweep.md.

The runs use the scratch configuration build/records/trim_sweep_hg/trim_sweep_hg.toml, which the script writes with the library, cells and benches of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. CI never reads it.

## Findings

- A higher tank_code lowers the S21 peak, by about 7 MHz a code at tt (2.429 GHz at code 0, 2.383 GHz at code 7).
- The code that puts the S21 peak nearest 2.44 GHz is 0 at tt, ss_cold and ff_hot_rchigh; 3 at ff_hot and ff_cold.
- At tt even code 0 leaves the peak 11 MHz below 2.44 GHz, so the bank runs out of range there.
- At ss_cold even code 0 leaves the peak 46 MHz below 2.44 GHz, so the bank runs out of range there.
- At ff_hot_rchigh even code 0 leaves the peak 61 MHz below 2.44 GHz, so the bank runs out of range there.
- S21 at 2.44 GHz changes by at most 0.53 dB over the tank codes at any corner.
- A higher bias_code raises V_GS of M1 at tt, and S21 rises, NF falls and IIP3 rises with it.
- From bias_code 0 to 7 at tt, V_GS of M1 goes from 0.964 to 1.096 V, S21 from 15.76 to 16.55 dB, NF from 2.43 to 2.32 dB and IIP3 from -3.97 to -0.63 dBm.
- From bias_code 0 to 7 at ss_cold, V_GS of M1 goes from 0.971 to 1.039 V, S21 from 14.93 to 16.06 dB, NF from 2.08 to 1.95 dB and IIP3 from -5.98 to -2.55 dBm.
- The bias code moves IIP3 the most at ss_cold, by 3.44 dB over the codes.
- Every bias_code keeps mu above 1 at every corner that ran.
- The lowest mu of both sweeps is 1.000001, at 0.01 GHz (bias_code=0 at ff_cold).
- S21 at 2.44 GHz lies between 14.93 dB (bias_code=0 at ss_cold) and 17.27 dB (bias_code=7 at ff_cold) over both sweeps.

## Choice of corner

| Corner | S21 peak at tank_code 4 (GHz) | Offset (MHz) | tank_code nearest 2.44 GHz | Its S21 peak (GHz) | IIP3 range over bias_code (dB) | S21 range over bias_code (dB) | Least margin over bias_code (dB) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 2.402 | -38 | 0 | 2.429 | 3.34 | 0.79 | 0.57 (NF, code 0) |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 2.361 | -79 | 0 | 2.394 | 3.44 | 1.13 | -0.07 (S21, code 0) |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 2.434 | -6 | 3 | 2.441 | 2.14 | 0.28 | 0.18 (NF, code 0) |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 2.436 | -4 | 3 | 2.442 | 2.70 | 0.62 | 1.09 (NF, code 0) |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 2.348 | -92 | 0 | 2.379 | 2.32 | 0.70 | 0.02 (S21, code 0) |

The tank sweep is shown in full at tt and at ff_hot_rchigh, the corner whose S21 peak at the default code lies farthest from 2.44 GHz (-92 MHz), so it needs the largest correction. The bias sweep is shown in full at tt and at ss_cold, the corner where a bias code takes S21, NF or IIP3 nearest its limit (S21 0.07 dB beyond it at code 0).

## tank_code at tt

tt, 25 C, 1.8 V, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.429 | 16.33 | -18.86 | -16.49 | 1.000001 | 0.01 | 2.36 | -2.07 | 1.027 |
| 1 | 2.423 | 16.33 | -18.87 | -17.95 | 1.000001 | 0.01 | 2.36 | -2.02 | 1.027 |
| 2 | 2.416 | 16.33 | -18.87 | -19.44 | 1.000001 | 0.01 | 2.36 | -1.97 | 1.027 |
| 3 | 2.410 | 16.32 | -18.87 | -17.78 | 1.000001 | 0.01 | 2.36 | -1.93 | 1.027 |
| 4 | 2.402 | 16.30 | -18.87 | -15.91 | 1.000001 | 0.01 | 2.36 | -1.85 | 1.027 |
| 5 | 2.396 | 16.28 | -18.88 | -14.75 | 1.000001 | 0.01 | 2.36 | -1.80 | 1.027 |
| 6 | 2.389 | 16.24 | -18.88 | -13.50 | 1.000001 | 0.01 | 2.36 | -1.72 | 1.027 |
| 7 | 2.383 | 16.21 | -18.89 | -12.66 | 1.000001 | 0.01 | 2.36 | -1.66 | 1.027 |

## tank_code at ff_hot_rchigh

ff, 105 C, 1.7 V, resistors and capacitors high, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.379 | 15.77 | -18.16 | -14.31 | 1.000002 | 0.01 | 2.86 | -4.79 | 0.947 |
| 1 | 2.372 | 15.72 | -18.25 | -13.31 | 1.000002 | 0.01 | 2.86 | -4.74 | 0.947 |
| 2 | 2.364 | 15.66 | -18.35 | -12.19 | 1.000002 | 0.01 | 2.86 | -4.66 | 0.947 |
| 3 | 2.357 | 15.60 | -18.44 | -11.43 | 1.000002 | 0.01 | 2.86 | -4.61 | 0.947 |
| 4 | 2.348 | 15.51 | -18.56 | -10.51 | 1.000002 | 0.01 | 2.86 | -4.52 | 0.947 |
| 5 | 2.341 | 15.43 | -18.65 | -9.89 | 1.000002 | 0.01 | 2.86 | -4.46 | 0.947 |
| 6 | 2.332 | 15.33 | -18.76 | -9.19 | 1.000002 | 0.01 | 2.86 | -4.37 | 0.947 |
| 7 | 2.326 | 15.25 | -18.85 | -8.69 | 1.000002 | 0.01 | 2.86 | -4.31 | 0.947 |

## bias_code at tt

tt, 25 C, 1.8 V, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.410 | 15.76 | -19.93 | -16.88 | 1.000001 | 0.01 | 2.43 | -3.97 | 0.964 |
| 1 | 2.408 | 15.92 | -19.62 | -16.59 | 1.000001 | 0.01 | 2.41 | -3.42 | 0.977 |
| 2 | 2.405 | 16.07 | -19.33 | -16.33 | 1.000001 | 0.01 | 2.39 | -2.88 | 0.992 |
| 3 | 2.404 | 16.19 | -19.09 | -16.11 | 1.000001 | 0.01 | 2.37 | -2.36 | 1.008 |
| 4 | 2.402 | 16.30 | -18.87 | -15.91 | 1.000001 | 0.01 | 2.36 | -1.85 | 1.027 |
| 5 | 2.401 | 16.39 | -18.69 | -15.74 | 1.000001 | 0.01 | 2.34 | -1.38 | 1.047 |
| 6 | 2.399 | 16.48 | -18.53 | -15.58 | 1.000001 | 0.01 | 2.33 | -0.97 | 1.070 |
| 7 | 2.398 | 16.55 | -18.40 | -15.44 | 1.000001 | 0.01 | 2.32 | -0.63 | 1.096 |

## bias_code at ss_cold

ss, -40 C, 1.7 V, resistors and capacitors high, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.370 | 14.93 ✗ | -22.11 | -10.96 | 1.000002 | 0.01 | 2.08 | -5.98 | 0.971 |
| 1 | 2.367 | 15.14 | -22.25 | -10.88 | 1.000002 | 0.01 | 2.05 | -5.47 | 0.979 |
| 2 | 2.365 | 15.34 | -21.66 | -10.80 | 1.000002 | 0.01 | 2.03 | -4.96 | 0.987 |
| 3 | 2.363 | 15.51 | -21.12 | -10.72 | 1.000002 | 0.01 | 2.01 | -4.47 | 0.996 |
| 4 | 2.361 | 15.67 | -20.63 | -10.66 | 1.000002 | 0.01 | 2.00 | -3.99 | 1.005 |
| 5 | 2.360 | 15.81 | -20.20 | -10.59 | 1.000002 | 0.01 | 1.98 | -3.51 | 1.015 |
| 6 | 2.358 | 15.94 | -19.81 | -10.54 | 1.000002 | 0.01 | 1.97 | -3.03 | 1.027 |
| 7 | 2.357 | 16.06 | -19.47 | -10.49 | 1.000002 | 0.01 | 1.95 | -2.55 | 1.039 |

## Misses

Row s21_hg is missed at 1 of the 80 points that ran.

- bias_code=0 at ss_cold: S21 14.93 dB (row s21_hg)

## Failed runs

None.
