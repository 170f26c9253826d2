Written by scripts/trim_sweep.py (`make trim-sweep-hg`). Do not edit by hand.

# Trim codes in high gain

The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code switches a binary bank of MIM capacitors (30 fF units) onto the drain tank and so moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so the bias current. benches/package.spice drives the trim pins from the parameters tank_code and bias_code.

The sparam, noise and tone2 benches were run at the five corners with tank_code swept over 0 to 7 at bias_code 4, and with bias_code swept over 0 to 7 at tank_code 4, without mismatch samples, in high gain (hg 1), on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. The figures are those that each run logged. The S21 peak is found over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, from a parabola through the highest point and its two neighbours. The lowest mu is taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. ✗ marks a figure that misses a row.

Every run is in high gain: hg is 1, so the fourth Rb arm RH is switched in and the de-Q resistor Rdeq is switched off the tank. The figures are judged against the high-gain rows of signoff/partrack_lna.toml (iip3_hg, mu_hg, nf_hg, s11_hg, s21_hg). The same sweeps in normal mode are in runs/trim_sweep.md.

The runs use the scratch configuration build/records/trim_sweep_hg/trim_sweep_hg.toml, which the script writes with the library, cells and benches of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. CI never reads it.

## Findings

- A higher tank_code lowers the S21 peak, by about 12 MHz a code at tt (2.468 GHz at code 0, 2.387 GHz at code 7).
- The code that puts the S21 peak nearest 2.44 GHz is 3 at tt; 0 at ss_cold and ff_hot_rchigh; 6 at ff_hot and ff_cold.
- At ss_cold even code 0 leaves the peak 7 MHz below 2.44 GHz, so the bank runs out of range there.
- At ff_hot_rchigh even code 0 leaves the peak 19 MHz below 2.44 GHz, so the bank runs out of range there.
- S21 at 2.44 GHz changes by at most 0.79 dB over the tank codes at any corner.
- A higher bias_code raises V_GS of M1 at tt, and S21 rises, NF falls and IIP3 rises with it.
- From bias_code 0 to 7 at tt, V_GS of M1 goes from 0.994 to 1.117 V, S21 from 13.60 to 14.72 dB, NF from 2.48 to 2.34 dB and IIP3 from -6.34 to -0.09 dBm.
- From bias_code 0 to 7 at ss_cold, V_GS of M1 goes from 0.993 to 1.060 V, S21 from 12.78 to 14.21 dB, NF from 2.13 to 1.98 dB and IIP3 from -9.61 to -3.61 dBm.
- The bias code moves IIP3 the most at tt, by 6.25 dB over the codes.
- Every bias_code keeps mu above 1 at every corner that ran.
- The lowest mu of both sweeps is 1.000002, at 0.01 GHz (bias_code=5 at ff_cold).
- S21 at 2.44 GHz lies between 12.78 dB (bias_code=0 at ss_cold) and 15.56 dB (bias_code=7 at ff_cold) over both sweeps.

## Choice of corner

| Corner | S21 peak at tank_code 4 (GHz) | Offset (MHz) | tank_code nearest 2.44 GHz | Its S21 peak (GHz) | IIP3 range over bias_code (dB) | S21 range over bias_code (dB) | Least margin over bias_code (dB) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 2.422 | -18 | 3 | 2.435 | 6.25 | 1.11 | -1.40 (S21, code 0) |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 2.377 | -63 | 0 | 2.433 | 6.00 | 1.43 | -2.22 (S21, code 0) |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 2.455 | +15 | 6 | 2.436 | 3.60 | 0.34 | -0.92 (S21, code 0) |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 2.456 | +16 | 6 | 2.437 | 5.23 | 0.93 | -0.37 (S21, code 0) |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 2.366 | -74 | 0 | 2.421 | 4.62 | 0.94 | -1.98 (S21, code 0) |

The tank sweep is shown in full at tt and at ff_hot_rchigh, the corner whose S21 peak at the default code lies farthest from 2.44 GHz (-74 MHz), so it needs the largest correction. The bias sweep is shown in full at tt and at ss_cold, the corner where a bias code takes S21, NF or IIP3 nearest its limit (S21 2.22 dB beyond it at code 0).

## tank_code at tt

tt, 25 C, 1.8 V, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.468 | 14.23 ✗ | -18.43 | 1.000003 | 0.01 | 2.38 | -2.65 | 1.053 |
| 1 | 2.457 | 14.29 ✗ | -18.98 | 1.000003 | 0.01 | 2.38 | -2.57 | 1.053 |
| 2 | 2.445 | 14.34 ✗ | -19.66 | 1.000003 | 0.01 | 2.38 | -2.47 | 1.053 |
| 3 | 2.435 | 14.36 ✗ | -20.24 | 1.000003 | 0.01 | 2.38 | -2.38 | 1.053 |
| 4 | 2.422 | 14.37 ✗ | -20.95 | 1.000003 | 0.01 | 2.39 | -2.28 | 1.053 |
| 5 | 2.411 | 14.35 ✗ | -21.37 | 1.000003 | 0.01 | 2.39 | -2.19 | 1.053 |
| 6 | 2.398 | 14.31 ✗ | -21.42 | 1.000003 | 0.01 | 2.39 | -2.09 | 1.053 |
| 7 | 2.387 | 14.25 ✗ | -21.47 | 1.000003 | 0.01 | 2.39 | -1.98 | 1.053 |

## tank_code at ff_hot_rchigh

ff, 105 C, 1.7 V, resistors and capacitors high, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.421 | 13.98 ✗ | -19.28 | 1.000004 | 0.01 | 2.89 | -4.68 | 0.965 |
| 1 | 2.409 | 13.95 ✗ | -19.54 | 1.000004 | 0.01 | 2.90 | -4.60 | 0.965 |
| 2 | 2.394 | 13.88 ✗ | -19.83 | 1.000004 | 0.01 | 2.90 | -4.49 | 0.965 |
| 3 | 2.381 | 13.79 ✗ | -20.11 | 1.000004 | 0.01 | 2.90 | -4.39 | 0.965 |
| 4 | 2.366 | 13.67 ✗ | -20.42 | 1.000004 | 0.01 | 2.91 | -4.28 | 0.965 |
| 5 | 2.353 | 13.53 ✗ | -20.70 | 1.000004 | 0.01 | 2.91 | -4.18 | 0.965 |
| 6 | 2.339 | 13.37 ✗ | -20.99 | 1.000004 | 0.01 | 2.91 | -4.07 | 0.965 |
| 7 | 2.326 | 13.19 ✗ | -21.26 | 1.000004 | 0.01 | 2.92 | -3.96 | 0.965 |

## bias_code at tt

tt, 25 C, 1.8 V, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.431 | 13.60 ✗ | -19.06 | 1.000003 | 0.01 | 2.48 | -6.34 | 0.994 |
| 1 | 2.428 | 13.82 ✗ | -19.53 | 1.000003 | 0.01 | 2.45 | -5.27 | 1.007 |
| 2 | 2.426 | 14.02 ✗ | -20.01 | 1.000003 | 0.01 | 2.43 | -4.23 | 1.022 |
| 3 | 2.424 | 14.20 ✗ | -20.48 | 1.000003 | 0.01 | 2.41 | -3.23 | 1.037 |
| 4 | 2.422 | 14.37 ✗ | -20.95 | 1.000003 | 0.01 | 2.39 | -2.28 | 1.053 |
| 5 | 2.420 | 14.51 ✗ | -21.07 | 1.000003 | 0.01 | 2.37 | -1.41 | 1.071 |
| 6 | 2.418 | 14.63 ✗ | -20.85 | 1.000003 | 0.01 | 2.35 | -0.67 | 1.092 |
| 7 | 2.416 | 14.72 ✗ | -20.65 | 1.000003 | 0.01 | 2.34 | -0.09 | 1.117 |

## bias_code at ss_cold

ss, -40 C, 1.7 V, resistors and capacitors high, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.386 | 12.78 ✗ | -20.22 | 1.000004 | 0.01 | 2.13 | -9.61 | 0.993 |
| 1 | 2.384 | 13.04 ✗ | -20.68 | 1.000004 | 0.01 | 2.10 | -8.71 | 1.001 |
| 2 | 2.381 | 13.28 ✗ | -21.12 | 1.000004 | 0.01 | 2.07 | -7.81 | 1.010 |
| 3 | 2.379 | 13.50 ✗ | -21.53 | 1.000004 | 0.01 | 2.05 | -6.92 | 1.019 |
| 4 | 2.377 | 13.70 ✗ | -21.92 | 1.000004 | 0.01 | 2.03 | -6.05 | 1.029 |
| 5 | 2.375 | 13.88 ✗ | -21.70 | 1.000004 | 0.01 | 2.01 | -5.21 | 1.039 |
| 6 | 2.373 | 14.05 ✗ | -21.29 | 1.000004 | 0.01 | 1.99 | -4.39 | 1.049 |
| 7 | 2.372 | 14.21 ✗ | -20.87 | 1.000004 | 0.01 | 1.98 | -3.61 | 1.060 |

## Misses

Row s21_hg is missed at 68 of the 80 points that ran.
Row nf_hg is missed at 1 of the 80 points that ran.

- tank_code=0 at tt: S21 14.23 dB (row s21_hg)
- tank_code=1 at tt: S21 14.29 dB (row s21_hg)
- tank_code=2 at tt: S21 14.34 dB (row s21_hg)
- tank_code=3 at tt: S21 14.36 dB (row s21_hg)
- tank_code=4 at tt: S21 14.37 dB (row s21_hg)
- tank_code=5 at tt: S21 14.35 dB (row s21_hg)
- tank_code=6 at tt: S21 14.31 dB (row s21_hg)
- tank_code=7 at tt: S21 14.25 dB (row s21_hg)
- tank_code=0 at ss_cold: S21 13.88 dB (row s21_hg)
- tank_code=1 at ss_cold: S21 13.88 dB (row s21_hg)
- tank_code=2 at ss_cold: S21 13.85 dB (row s21_hg)
- tank_code=3 at ss_cold: S21 13.79 dB (row s21_hg)
- tank_code=4 at ss_cold: S21 13.70 dB (row s21_hg)
- tank_code=5 at ss_cold: S21 13.59 dB (row s21_hg)
- tank_code=6 at ss_cold: S21 13.44 dB (row s21_hg)
- tank_code=7 at ss_cold: S21 13.29 dB (row s21_hg)
- tank_code=0 at ff_hot: S21 14.16 dB (row s21_hg)
- tank_code=1 at ff_hot: S21 14.24 dB (row s21_hg)
- tank_code=2 at ff_hot: S21 14.32 dB (row s21_hg)
- tank_code=3 at ff_hot: S21 14.37 dB (row s21_hg)
- tank_code=4 at ff_hot: S21 14.43 dB (row s21_hg)
- tank_code=5 at ff_hot: S21 14.45 dB (row s21_hg)
- tank_code=6 at ff_hot: S21 14.48 dB (row s21_hg)
- tank_code=7 at ff_hot: S21 14.48 dB (row s21_hg)
- tank_code=0 at ff_cold: S21 14.92 dB (row s21_hg)
- tank_code=0 at ff_hot_rchigh: S21 13.98 dB (row s21_hg)
- tank_code=1 at ff_hot_rchigh: S21 13.95 dB (row s21_hg)
- tank_code=2 at ff_hot_rchigh: S21 13.88 dB (row s21_hg)
- tank_code=3 at ff_hot_rchigh: S21 13.79 dB (row s21_hg)
- tank_code=4 at ff_hot_rchigh: S21 13.67 dB (row s21_hg)
- tank_code=5 at ff_hot_rchigh: S21 13.53 dB (row s21_hg)
- tank_code=6 at ff_hot_rchigh: S21 13.37 dB (row s21_hg)
- tank_code=7 at ff_hot_rchigh: S21 13.19 dB (row s21_hg)
- bias_code=0 at tt: S21 13.60 dB (row s21_hg)
- bias_code=1 at tt: S21 13.82 dB (row s21_hg)
- bias_code=2 at tt: S21 14.02 dB (row s21_hg)
- bias_code=3 at tt: S21 14.20 dB (row s21_hg)
- bias_code=4 at tt: S21 14.37 dB (row s21_hg)
- bias_code=5 at tt: S21 14.51 dB (row s21_hg)
- bias_code=6 at tt: S21 14.63 dB (row s21_hg)
- bias_code=7 at tt: S21 14.72 dB (row s21_hg)
- bias_code=0 at ss_cold: S21 12.78 dB (row s21_hg)
- bias_code=1 at ss_cold: S21 13.04 dB (row s21_hg)
- bias_code=2 at ss_cold: S21 13.28 dB (row s21_hg)
- bias_code=3 at ss_cold: S21 13.50 dB (row s21_hg)
- bias_code=4 at ss_cold: S21 13.70 dB (row s21_hg)
- bias_code=5 at ss_cold: S21 13.88 dB (row s21_hg)
- bias_code=6 at ss_cold: S21 14.05 dB (row s21_hg)
- bias_code=7 at ss_cold: S21 14.21 dB (row s21_hg)
- bias_code=0 at ff_hot: S21 14.08 dB (row s21_hg)
- bias_code=1 at ff_hot: S21 14.23 dB (row s21_hg)
- bias_code=2 at ff_hot: S21 14.34 dB (row s21_hg)
- bias_code=3 at ff_hot: S21 14.40 dB (row s21_hg)
- bias_code=4 at ff_hot: S21 14.43 dB (row s21_hg)
- bias_code=5 at ff_hot: S21 14.40 dB (row s21_hg)
- bias_code=6 at ff_hot: S21 14.34 dB (row s21_hg)
- bias_code=7 at ff_hot: S21 14.25 dB (row s21_hg)
- bias_code=0 at ff_cold: S21 14.63 dB (row s21_hg)
- bias_code=1 at ff_cold: S21 14.82 dB (row s21_hg)
- bias_code=2 at ff_cold: S21 14.98 dB (row s21_hg)
- bias_code=0 at ff_hot_rchigh: S21 13.02 dB (row s21_hg)
- bias_code=0 at ff_hot_rchigh: NF 3.02 dB (row nf_hg)
- bias_code=1 at ff_hot_rchigh: S21 13.20 dB (row s21_hg)
- bias_code=2 at ff_hot_rchigh: S21 13.37 dB (row s21_hg)
- bias_code=3 at ff_hot_rchigh: S21 13.53 dB (row s21_hg)
- bias_code=4 at ff_hot_rchigh: S21 13.67 dB (row s21_hg)
- bias_code=5 at ff_hot_rchigh: S21 13.79 dB (row s21_hg)
- bias_code=6 at ff_hot_rchigh: S21 13.88 dB (row s21_hg)
- bias_code=7 at ff_hot_rchigh: S21 13.96 dB (row s21_hg)

## Failed runs

None.
