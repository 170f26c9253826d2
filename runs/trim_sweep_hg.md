Written by scripts/trim_sweep.py (`make trim-sweep-hg`). Do not edit by hand.

# Trim codes in high gain

The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code switches a binary bank of MIM capacitors (30 fF units) onto the drain tank and so moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so the bias current. benches/package.spice drives the trim pins from the parameters tank_code and bias_code.

The sparam, noise and tone2 benches were run at the five corners with tank_code swept over 0 to 7 at bias_code 4, and with bias_code swept over 0 to 7 at tank_code 4, without mismatch samples, in high gain (hg 1), on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. The figures are those that each run logged. The S21 peak is found over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, from a parabola through the highest point and its two neighbours. The lowest mu is taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. ✗ marks a figure that misses a row.

Every run is in high gain: hg is 1, so the fourth Rb arm RH is switched in and the de-Q resistor Rdeq is switched off the tank. The figures are judged against the high-gain rows of signoff/partrack_lna.toml (iip3_hg, mu_hg, nf_hg, s11_hg, s21_hg). The same sweeps in normal mode are in runs/trim_sweep.md.

The runs use the scratch configuration build/records/trim_sweep_hg/trim_sweep_hg.toml, which the script writes with the library, cells and benches of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. CI never reads it.

## Findings

- A higher tank_code lowers the S21 peak, by about 11 MHz a code at tt (2.452 GHz at code 0, 2.374 GHz at code 7).
- The code that puts the S21 peak nearest 2.44 GHz is 1 at tt; 0 at ss_cold and ff_hot_rchigh; 4 at ff_hot and ff_cold.
- At ss_cold even code 0 leaves the peak 22 MHz below 2.44 GHz, so the bank runs out of range there.
- At ff_hot_rchigh even code 0 leaves the peak 34 MHz below 2.44 GHz, so the bank runs out of range there.
- S21 at 2.44 GHz changes by at most 0.74 dB over the tank codes at any corner.
- A higher bias_code raises V_GS of M1 at tt, and S21 rises, NF falls and IIP3 rises with it.
- From bias_code 0 to 7 at tt, V_GS of M1 goes from 0.993 to 1.115 V, S21 from 13.25 to 14.31 dB, NF from 2.51 to 2.38 dB and IIP3 from -5.94 to 0.40 dBm.
- From bias_code 0 to 7 at ss_cold, V_GS of M1 goes from 0.992 to 1.059 V, S21 from 12.47 to 13.84 dB, NF from 2.15 to 2.01 dB and IIP3 from -9.22 to -3.15 dBm.
- The bias code moves IIP3 the most at tt, by 6.33 dB over the codes.
- Every bias_code keeps mu above 1 at every corner that ran.
- The lowest mu of both sweeps is 1.000002, at 0.01 GHz (bias_code=6 at ff_cold).
- S21 at 2.44 GHz lies between 12.47 dB (bias_code=0 at ss_cold) and 15.08 dB (bias_code=7 at ff_cold) over both sweeps.

## Choice of corner

| Corner | S21 peak at tank_code 4 (GHz) | Offset (MHz) | tank_code nearest 2.44 GHz | Its S21 peak (GHz) | IIP3 range over bias_code (dB) | S21 range over bias_code (dB) | Least margin over bias_code (dB) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 2.408 | -32 | 1 | 2.442 | 6.33 | 1.06 | -1.75 (S21, code 0) |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 2.364 | -76 | 0 | 2.418 | 6.07 | 1.37 | -2.53 (S21, code 0) |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 2.440 | -0 | 4 | 2.440 | 3.64 | 0.32 | -1.31 (S21, code 0) |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 2.443 | +3 | 4 | 2.443 | 5.27 | 0.87 | -0.79 (S21, code 0) |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 2.352 | -88 | 0 | 2.406 | 4.68 | 0.90 | -2.31 (S21, code 0) |

The tank sweep is shown in full at tt and at ff_hot_rchigh, the corner whose S21 peak at the default code lies farthest from 2.44 GHz (-88 MHz), so it needs the largest correction. The bias sweep is shown in full at tt and at ss_cold, the corner where a bias code takes S21, NF or IIP3 nearest its limit (S21 2.53 dB beyond it at code 0).

## tank_code at tt

tt, 25 C, 1.8 V, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.452 | 13.83 ✗ | -17.27 | 1.000003 | 0.01 | 2.42 | -2.20 | 1.052 |
| 1 | 2.442 | 13.89 ✗ | -17.18 | 1.000003 | 0.01 | 2.42 | -2.13 | 1.052 |
| 2 | 2.430 | 13.94 ✗ | -17.08 | 1.000003 | 0.01 | 2.42 | -2.03 | 1.052 |
| 3 | 2.420 | 13.96 ✗ | -17.02 | 1.000003 | 0.01 | 2.42 | -1.94 | 1.052 |
| 4 | 2.408 | 13.97 ✗ | -16.96 | 1.000003 | 0.01 | 2.42 | -1.82 | 1.052 |
| 5 | 2.397 | 13.96 ✗ | -16.94 | 1.000003 | 0.01 | 2.42 | -1.72 | 1.052 |
| 6 | 2.385 | 13.92 ✗ | -16.93 | 1.000003 | 0.01 | 2.42 | -1.61 | 1.052 |
| 7 | 2.374 | 13.87 ✗ | -16.94 | 1.000003 | 0.01 | 2.43 | -1.51 | 1.052 |

## tank_code at ff_hot_rchigh

ff, 105 C, 1.7 V, resistors and capacitors high, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.406 | 13.60 ✗ | -15.79 | 1.000004 | 0.01 | 2.93 | -4.21 | 0.964 |
| 1 | 2.394 | 13.57 ✗ | -15.86 | 1.000004 | 0.01 | 2.94 | -4.11 | 0.964 |
| 2 | 2.379 | 13.51 ✗ | -15.97 | 1.000004 | 0.01 | 2.94 | -4.00 | 0.964 |
| 3 | 2.367 | 13.43 ✗ | -16.09 | 1.000004 | 0.01 | 2.94 | -3.91 | 0.964 |
| 4 | 2.352 | 13.31 ✗ | -16.25 | 1.000004 | 0.01 | 2.95 | -3.80 | 0.964 |
| 5 | 2.340 | 13.18 ✗ | -16.41 | 1.000004 | 0.01 | 2.95 | -3.72 | 0.964 |
| 6 | 2.326 | 13.02 ✗ | -16.61 | 1.000004 | 0.01 | 2.95 | -3.62 | 0.964 |
| 7 | 2.313 | 12.86 ✗ | -16.81 | 1.000004 | 0.01 | 2.96 | -3.51 | 0.964 |

## bias_code at tt

tt, 25 C, 1.8 V, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.415 | 13.25 ✗ | -17.38 | 1.000003 | 0.01 | 2.51 | -5.94 | 0.993 |
| 1 | 2.413 | 13.46 ✗ | -17.31 | 1.000003 | 0.01 | 2.49 | -4.86 | 1.007 |
| 2 | 2.411 | 13.65 ✗ | -17.21 | 1.000003 | 0.01 | 2.46 | -3.80 | 1.020 |
| 3 | 2.409 | 13.82 ✗ | -17.09 | 1.000003 | 0.01 | 2.44 | -2.79 | 1.035 |
| 4 | 2.408 | 13.97 ✗ | -16.96 | 1.000003 | 0.01 | 2.42 | -1.82 | 1.052 |
| 5 | 2.406 | 14.11 ✗ | -16.83 | 1.000003 | 0.01 | 2.40 | -0.95 | 1.070 |
| 6 | 2.404 | 14.22 ✗ | -16.70 | 1.000003 | 0.01 | 2.39 | -0.19 | 1.091 |
| 7 | 2.403 | 14.31 ✗ | -16.60 | 1.000003 | 0.01 | 2.38 | 0.40 | 1.115 |

## bias_code at ss_cold

ss, -40 C, 1.7 V, resistors and capacitors high, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.371 | 12.47 ✗ | -17.70 | 1.000004 | 0.01 | 2.15 | -9.22 | 0.992 |
| 1 | 2.369 | 12.72 ✗ | -17.62 | 1.000004 | 0.01 | 2.13 | -8.31 | 1.001 |
| 2 | 2.367 | 12.94 ✗ | -17.51 | 1.000004 | 0.01 | 2.10 | -7.40 | 1.009 |
| 3 | 2.366 | 13.15 ✗ | -17.37 | 1.000004 | 0.01 | 2.08 | -6.50 | 1.018 |
| 4 | 2.364 | 13.35 ✗ | -17.20 | 1.000004 | 0.01 | 2.06 | -5.62 | 1.028 |
| 5 | 2.362 | 13.52 ✗ | -17.02 | 1.000004 | 0.01 | 2.04 | -4.76 | 1.038 |
| 6 | 2.360 | 13.69 ✗ | -16.83 | 1.000004 | 0.01 | 2.02 | -3.93 | 1.048 |
| 7 | 2.359 | 13.84 ✗ | -16.65 | 1.000004 | 0.01 | 2.01 | -3.15 | 1.059 |

## Misses

Row s21_hg is missed at 78 of the 80 points that ran.
Row nf_hg is missed at 2 of the 80 points that ran.

- tank_code=0 at tt: S21 13.83 dB (row s21_hg)
- tank_code=1 at tt: S21 13.89 dB (row s21_hg)
- tank_code=2 at tt: S21 13.94 dB (row s21_hg)
- tank_code=3 at tt: S21 13.96 dB (row s21_hg)
- tank_code=4 at tt: S21 13.97 dB (row s21_hg)
- tank_code=5 at tt: S21 13.96 dB (row s21_hg)
- tank_code=6 at tt: S21 13.92 dB (row s21_hg)
- tank_code=7 at tt: S21 13.87 dB (row s21_hg)
- tank_code=0 at ss_cold: S21 13.50 dB (row s21_hg)
- tank_code=1 at ss_cold: S21 13.50 dB (row s21_hg)
- tank_code=2 at ss_cold: S21 13.48 dB (row s21_hg)
- tank_code=3 at ss_cold: S21 13.43 dB (row s21_hg)
- tank_code=4 at ss_cold: S21 13.35 dB (row s21_hg)
- tank_code=5 at ss_cold: S21 13.24 dB (row s21_hg)
- tank_code=6 at ss_cold: S21 13.11 dB (row s21_hg)
- tank_code=7 at ss_cold: S21 12.96 dB (row s21_hg)
- tank_code=0 at ff_hot: S21 13.74 dB (row s21_hg)
- tank_code=1 at ff_hot: S21 13.81 dB (row s21_hg)
- tank_code=2 at ff_hot: S21 13.89 dB (row s21_hg)
- tank_code=3 at ff_hot: S21 13.94 dB (row s21_hg)
- tank_code=4 at ff_hot: S21 14.00 dB (row s21_hg)
- tank_code=5 at ff_hot: S21 14.03 dB (row s21_hg)
- tank_code=6 at ff_hot: S21 14.06 dB (row s21_hg)
- tank_code=7 at ff_hot: S21 14.06 dB (row s21_hg)
- tank_code=0 at ff_cold: S21 14.46 dB (row s21_hg)
- tank_code=1 at ff_cold: S21 14.55 dB (row s21_hg)
- tank_code=2 at ff_cold: S21 14.65 dB (row s21_hg)
- tank_code=3 at ff_cold: S21 14.72 dB (row s21_hg)
- tank_code=4 at ff_cold: S21 14.81 dB (row s21_hg)
- tank_code=5 at ff_cold: S21 14.86 dB (row s21_hg)
- tank_code=6 at ff_cold: S21 14.90 dB (row s21_hg)
- tank_code=7 at ff_cold: S21 14.93 dB (row s21_hg)
- tank_code=0 at ff_hot_rchigh: S21 13.60 dB (row s21_hg)
- tank_code=1 at ff_hot_rchigh: S21 13.57 dB (row s21_hg)
- tank_code=2 at ff_hot_rchigh: S21 13.51 dB (row s21_hg)
- tank_code=3 at ff_hot_rchigh: S21 13.43 dB (row s21_hg)
- tank_code=4 at ff_hot_rchigh: S21 13.31 dB (row s21_hg)
- tank_code=5 at ff_hot_rchigh: S21 13.18 dB (row s21_hg)
- tank_code=6 at ff_hot_rchigh: S21 13.02 dB (row s21_hg)
- tank_code=7 at ff_hot_rchigh: S21 12.86 dB (row s21_hg)
- bias_code=0 at tt: S21 13.25 dB (row s21_hg)
- bias_code=1 at tt: S21 13.46 dB (row s21_hg)
- bias_code=2 at tt: S21 13.65 dB (row s21_hg)
- bias_code=3 at tt: S21 13.82 dB (row s21_hg)
- bias_code=4 at tt: S21 13.97 dB (row s21_hg)
- bias_code=5 at tt: S21 14.11 dB (row s21_hg)
- bias_code=6 at tt: S21 14.22 dB (row s21_hg)
- bias_code=7 at tt: S21 14.31 dB (row s21_hg)
- bias_code=0 at ss_cold: S21 12.47 dB (row s21_hg)
- bias_code=1 at ss_cold: S21 12.72 dB (row s21_hg)
- bias_code=2 at ss_cold: S21 12.94 dB (row s21_hg)
- bias_code=3 at ss_cold: S21 13.15 dB (row s21_hg)
- bias_code=4 at ss_cold: S21 13.35 dB (row s21_hg)
- bias_code=5 at ss_cold: S21 13.52 dB (row s21_hg)
- bias_code=6 at ss_cold: S21 13.69 dB (row s21_hg)
- bias_code=7 at ss_cold: S21 13.84 dB (row s21_hg)
- bias_code=0 at ff_hot: S21 13.69 dB (row s21_hg)
- bias_code=1 at ff_hot: S21 13.82 dB (row s21_hg)
- bias_code=2 at ff_hot: S21 13.92 dB (row s21_hg)
- bias_code=3 at ff_hot: S21 13.98 dB (row s21_hg)
- bias_code=4 at ff_hot: S21 14.00 dB (row s21_hg)
- bias_code=5 at ff_hot: S21 13.98 dB (row s21_hg)
- bias_code=6 at ff_hot: S21 13.92 dB (row s21_hg)
- bias_code=7 at ff_hot: S21 13.83 dB (row s21_hg)
- bias_code=0 at ff_cold: S21 14.21 dB (row s21_hg)
- bias_code=1 at ff_cold: S21 14.38 dB (row s21_hg)
- bias_code=2 at ff_cold: S21 14.53 dB (row s21_hg)
- bias_code=3 at ff_cold: S21 14.68 dB (row s21_hg)
- bias_code=4 at ff_cold: S21 14.81 dB (row s21_hg)
- bias_code=5 at ff_cold: S21 14.92 dB (row s21_hg)
- bias_code=0 at ff_hot_rchigh: S21 12.69 dB (row s21_hg)
- bias_code=0 at ff_hot_rchigh: NF 3.05 dB (row nf_hg)
- bias_code=1 at ff_hot_rchigh: S21 12.86 dB (row s21_hg)
- bias_code=1 at ff_hot_rchigh: NF 3.02 dB (row nf_hg)
- bias_code=2 at ff_hot_rchigh: S21 13.03 dB (row s21_hg)
- bias_code=3 at ff_hot_rchigh: S21 13.18 dB (row s21_hg)
- bias_code=4 at ff_hot_rchigh: S21 13.31 dB (row s21_hg)
- bias_code=5 at ff_hot_rchigh: S21 13.42 dB (row s21_hg)
- bias_code=6 at ff_hot_rchigh: S21 13.52 dB (row s21_hg)
- bias_code=7 at ff_hot_rchigh: S21 13.59 dB (row s21_hg)

## Failed runs

None.
