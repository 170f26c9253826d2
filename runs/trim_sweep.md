Written by scripts/trim_sweep.py (`make trim-sweep`). Do not edit by hand.

# Trim codes

The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code switches a binary bank of MIM capacitors (units of about 10 fF) onto the drain tank and so moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so the bias current. benches/package.spice drives the trim pins from the parameters tank_code and bias_code.

The sparam, noise and tone2 benches were run at the five corners with tank_code swept over 0 to 7 at bias_code 4, and with bias_code swept over 0 to 7 at tank_code 4, without mismatch samples, in normal mode (hg 0), on revision 3d34007 of the project, copied at the start of the record (files fingerprint 67c215323582). Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. The figures are those that each run logged. The S21 peak is found over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, from a parabola through the highest point and its two neighbours. The lowest mu is taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. ✗ marks a figure that misses a row.

Every run is in normal mode: hg stays 0 and en 1, as benches/package.spice sets them. The figures are judged against the rows of signoff/partrack_lna.toml that name no mode (iip3, mu, nf, s11, s21, s21_guaranteed, s22). The same sweeps in high gain are in runs/trim_sweep_hg.md.

The runs use the scratch configuration build/records/trim_sweep/trim_sweep.toml, which the script writes with the library, cells and benches of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. CI never reads it.

## Findings

- A higher tank_code lowers the S21 peak, by about 6 MHz a code at tt (2.447 GHz at code 0, 2.406 GHz at code 7).
- The code that puts the S21 peak nearest 2.44 GHz is 1 at tt; 0 at ss_cold and ff_hot_rchigh; 7 at ff_hot and ff_cold.
- At ss_cold even code 0 leaves the peak 24 MHz below 2.44 GHz, so the bank runs out of range there.
- At ff_hot_rchigh even code 0 leaves the peak 38 MHz below 2.44 GHz, so the bank runs out of range there.
- S21 at 2.44 GHz changes by at most 0.37 dB over the tank codes at any corner.
- A higher bias_code raises V_GS of M1 at tt, and S21 rises, NF falls and IIP3 rises with it.
- From bias_code 0 to 7 at tt, V_GS of M1 goes from 0.922 to 1.008 V, S21 from 13.54 to 14.94 dB, NF from 2.58 to 2.39 dB and IIP3 from -6.46 to -1.87 dBm.
- From bias_code 0 to 7 at ff_hot_rchigh, V_GS of M1 goes from 0.858 to 0.933 V, S21 from 13.28 to 14.56 dB, NF from 3.11 to 2.90 dB and IIP3 from -6.58 to -4.05 dBm.
- The bias code moves IIP3 the most at ff_hot, by 5.38 dB over the codes.
- Every bias_code keeps mu above 1 at every corner that ran.
- The lowest mu of both sweeps is 1.000001, at 0.01 GHz (bias_code=3 at ff_cold).
- S21 at 2.44 GHz lies between 12.87 dB (bias_code=0 at ss_cold) and 15.38 dB (bias_code=7 at ff_cold) over both sweeps.

## Choice of corner

| Corner | S21 peak at tank_code 4 (GHz) | Offset (MHz) | tank_code nearest 2.44 GHz | Its S21 peak (GHz) | IIP3 range over bias_code (dB) | S21 range over bias_code (dB) | Least margin over bias_code (dB) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 2.423 | -17 | 1 | 2.442 | 4.58 | 1.40 | 1.42 (NF, code 0) |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 2.386 | -54 | 0 | 2.416 | 3.67 | 1.68 | 1.64 (IIP3, code 0) |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 2.452 | +12 | 7 | 2.439 | 5.38 | 0.79 | 1.05 (NF, code 0) |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 2.456 | +16 | 7 | 2.442 | 3.62 | 1.25 | 1.99 (NF, code 0) |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 2.373 | -67 | 0 | 2.402 | 2.53 | 1.28 | 0.89 (NF, code 0) |

The tank sweep is shown in full at tt and at ff_hot_rchigh, the corner whose S21 peak at the default code lies farthest from 2.44 GHz (-67 MHz), so it needs the largest correction. The bias sweep is shown in full at tt and at ff_hot_rchigh, the corner where a bias code takes S21, NF or IIP3 nearest its limit (NF 0.89 dB inside it at code 0).

## tank_code at tt

tt, 25 C, 1.8 V, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.447 | 14.47 | -18.70 | -13.10 | 1.000001 | 0.01 | 2.45 | -4.01 | 0.964 |
| 1 | 2.442 | 14.48 | -18.94 | -13.75 | 1.000001 | 0.01 | 2.45 | -3.98 | 0.964 |
| 2 | 2.435 | 14.48 | -19.26 | -14.65 | 1.000001 | 0.01 | 2.45 | -3.94 | 0.964 |
| 3 | 2.430 | 14.48 | -19.50 | -15.33 | 1.000001 | 0.01 | 2.45 | -3.91 | 0.964 |
| 4 | 2.423 | 14.48 | -19.82 | -16.29 | 1.000001 | 0.01 | 2.45 | -3.86 | 0.964 |
| 5 | 2.418 | 14.47 | -20.05 | -16.60 | 1.000001 | 0.01 | 2.45 | -3.83 | 0.964 |
| 6 | 2.411 | 14.45 | -20.32 | -15.53 | 1.000001 | 0.01 | 2.45 | -3.78 | 0.964 |
| 7 | 2.406 | 14.43 | -20.52 | -14.74 | 1.000001 | 0.01 | 2.45 | -3.74 | 0.964 |

## tank_code at ff_hot_rchigh

ff, 105 C, 1.7 V, resistors and capacitors high, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.402 | 14.33 | -20.72 | -19.55 | 1.000002 | 0.01 | 2.96 | -5.38 | 0.897 |
| 1 | 2.395 | 14.30 | -20.90 | -17.73 | 1.000002 | 0.01 | 2.96 | -5.35 | 0.897 |
| 2 | 2.387 | 14.26 | -21.14 | -15.90 | 1.000002 | 0.01 | 2.96 | -5.30 | 0.897 |
| 3 | 2.381 | 14.22 | -21.33 | -14.73 | 1.000002 | 0.01 | 2.97 | -5.26 | 0.897 |
| 4 | 2.373 | 14.16 | -21.57 | -13.39 | 1.000002 | 0.01 | 2.97 | -5.21 | 0.897 |
| 5 | 2.366 | 14.10 | -21.77 | -12.51 | 1.000002 | 0.01 | 2.97 | -5.18 | 0.897 |
| 6 | 2.358 | 14.03 | -22.00 | -11.56 | 1.000002 | 0.01 | 2.97 | -5.13 | 0.897 |
| 7 | 2.352 | 13.96 | -22.19 | -10.89 | 1.000002 | 0.01 | 2.97 | -5.09 | 0.897 |

## bias_code at tt

tt, 25 C, 1.8 V, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.434 | 13.54 | -17.71 | -15.61 | 1.000001 | 0.01 | 2.58 | -6.46 | 0.922 |
| 1 | 2.431 | 13.81 | -18.23 | -15.81 | 1.000001 | 0.01 | 2.54 | -5.80 | 0.932 |
| 2 | 2.428 | 14.06 | -18.76 | -15.99 | 1.000001 | 0.01 | 2.51 | -5.15 | 0.942 |
| 3 | 2.426 | 14.28 | -19.29 | -16.15 | 1.000001 | 0.01 | 2.48 | -4.51 | 0.953 |
| 4 | 2.423 | 14.48 | -19.82 | -16.29 | 1.000001 | 0.01 | 2.45 | -3.86 | 0.964 |
| 5 | 2.421 | 14.65 | -20.31 | -16.39 | 1.000001 | 0.01 | 2.43 | -3.21 | 0.977 |
| 6 | 2.419 | 14.80 | -20.76 | -16.47 | 1.000001 | 0.01 | 2.41 | -2.55 | 0.992 |
| 7 | 2.417 | 14.94 | -21.15 | -16.51 | 1.000001 | 0.01 | 2.39 | -1.87 | 1.008 |

## bias_code at ff_hot_rchigh

ff, 105 C, 1.7 V, resistors and capacitors high, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | S22 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.385 | 13.28 | -19.77 | -14.46 | 1.000002 | 0.01 | 3.11 | -6.58 | 0.858 |
| 1 | 2.382 | 13.54 | -20.54 | -14.17 | 1.000002 | 0.01 | 3.07 | -6.23 | 0.867 |
| 2 | 2.379 | 13.77 | -21.32 | -13.88 | 1.000002 | 0.01 | 3.03 | -5.89 | 0.877 |
| 3 | 2.376 | 13.98 | -22.01 | -13.63 | 1.000002 | 0.01 | 3.00 | -5.55 | 0.886 |
| 4 | 2.373 | 14.16 | -21.57 | -13.39 | 1.000002 | 0.01 | 2.97 | -5.21 | 0.897 |
| 5 | 2.370 | 14.31 | -21.16 | -13.18 | 1.000002 | 0.01 | 2.94 | -4.85 | 0.908 |
| 6 | 2.368 | 14.45 | -20.80 | -13.00 | 1.000002 | 0.01 | 2.92 | -4.46 | 0.920 |
| 7 | 2.366 | 14.56 | -20.47 | -12.84 | 1.000002 | 0.01 | 2.90 | -4.05 | 0.933 |

## Misses

No figure misses a row.

## Failed runs

None.
