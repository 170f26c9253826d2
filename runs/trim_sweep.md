Written by scripts/trim_sweep.py (`make trim-sweep`). Do not edit by hand.

# Trim codes

The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code switches a binary bank of MIM capacitors (30 fF units) onto the drain tank and so moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so the bias current. benches/package.spice drives the trim pins from the parameters tank_code and bias_code.

The sparam, noise and tone2 benches were run at the five corners with tank_code swept over 0 to 7 at bias_code 4, and with bias_code swept over 0 to 7 at tank_code 4, without mismatch samples, in normal mode (hg 0), on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. The figures are those that each run logged. The S21 peak is found over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, from a parabola through the highest point and its two neighbours. The lowest mu is taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. ✗ marks a figure that misses a row.

Every run is in normal mode: hg stays 0 and en 1, as benches/package.spice sets them. The figures are judged against the rows of signoff/partrack_lna.toml that name no mode (iip3, mu, nf, s11, s21, s21_guaranteed). The same sweeps in high gain are in runs/trim_sweep_hg.md.

The runs use the scratch configuration build/records/trim_sweep/trim_sweep.toml, which the script writes with the library, cells and benches of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. CI never reads it.

## Findings

- A higher tank_code lowers the S21 peak, by about 11 MHz a code at tt (2.471 GHz at code 0, 2.395 GHz at code 7).
- The code that puts the S21 peak nearest 2.44 GHz is 3 at tt; 0 at ss_cold and ff_hot_rchigh; 6 at ff_hot and ff_cold.
- At ff_hot_rchigh even code 0 leaves the peak 14 MHz below 2.44 GHz, so the bank runs out of range there.
- S21 at 2.44 GHz changes by at most 0.72 dB over the tank codes at any corner.
- A higher bias_code raises V_GS of M1 at tt, and S21 rises, NF falls and IIP3 rises with it.
- From bias_code 0 to 7 at tt, V_GS of M1 goes from 0.921 to 1.009 V, S21 from 12.43 to 13.87 dB, NF from 2.59 to 2.40 dB and IIP3 from -6.33 to -1.74 dBm.
- From bias_code 0 to 7 at ss_cold, V_GS of M1 goes from 0.943 to 0.997 V, S21 from 11.63 to 13.33 dB, NF from 2.23 to 2.04 dB and IIP3 from -8.23 to -4.53 dBm.
- The bias code moves IIP3 the most at ff_hot, by 5.97 dB over the codes.
- Every bias_code keeps mu above 1 at every corner that ran.
- The lowest mu of both sweeps is 1.000002, at 0.01 GHz (bias_code=7 at ff_cold).
- S21 at 2.44 GHz lies between 11.63 dB (bias_code=0 at ss_cold) and 14.59 dB (bias_code=7 at ff_cold) over both sweeps.

## Choice of corner

| Corner | S21 peak at tank_code 4 (GHz) | Offset (MHz) | tank_code nearest 2.44 GHz | Its S21 peak (GHz) | IIP3 range over bias_code (dB) | S21 range over bias_code (dB) | Least margin over bias_code (dB) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 2.427 | -13 | 3 | 2.440 | 4.59 | 1.43 | 1.41 (NF, code 0) |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 2.386 | -54 | 0 | 2.439 | 3.70 | 1.70 | 0.63 (S21, code 0) |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 2.457 | +17 | 6 | 2.439 | 5.97 | 0.86 | 1.05 (NF, code 0) |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 2.459 | +19 | 6 | 2.441 | 4.11 | 1.31 | 1.98 (NF, code 0) |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 2.374 | -66 | 0 | 2.426 | 2.55 | 1.33 | 0.87 (NF, code 0) |

The tank sweep is shown in full at tt and at ff_hot_rchigh, the corner whose S21 peak at the default code lies farthest from 2.44 GHz (-66 MHz), so it needs the largest correction. The bias sweep is shown in full at tt and at ss_cold, the corner where a bias code takes S21, NF or IIP3 nearest its limit (S21 0.63 dB inside it at code 0).

## tank_code at tt

tt, 25 C, 1.8 V, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.471 | 13.27 | -17.50 | 1.000003 | 0.01 | 2.45 | -4.10 | 0.964 |
| 1 | 2.461 | 13.32 | -17.91 | 1.000003 | 0.01 | 2.45 | -4.04 | 0.964 |
| 2 | 2.450 | 13.37 | -18.40 | 1.000003 | 0.01 | 2.46 | -3.95 | 0.964 |
| 3 | 2.440 | 13.39 | -18.81 | 1.000003 | 0.01 | 2.46 | -3.88 | 0.964 |
| 4 | 2.427 | 13.39 | -19.31 | 1.000003 | 0.01 | 2.46 | -3.79 | 0.964 |
| 5 | 2.417 | 13.38 | -19.69 | 1.000003 | 0.01 | 2.46 | -3.72 | 0.964 |
| 6 | 2.405 | 13.34 | -20.06 | 1.000003 | 0.01 | 2.46 | -3.65 | 0.964 |
| 7 | 2.395 | 13.29 | -20.31 | 1.000003 | 0.01 | 2.47 | -3.53 | 0.964 |

## tank_code at ff_hot_rchigh

ff, 105 C, 1.7 V, resistors and capacitors high, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.426 | 13.16 | -19.98 | 1.000004 | 0.01 | 2.97 | -5.26 | 0.896 |
| 1 | 2.414 | 13.13 | -20.41 | 1.000004 | 0.01 | 2.97 | -5.18 | 0.896 |
| 2 | 2.401 | 13.07 | -20.84 | 1.000004 | 0.01 | 2.98 | -5.09 | 0.896 |
| 3 | 2.388 | 12.99 | -21.23 | 1.000004 | 0.01 | 2.98 | -5.03 | 0.896 |
| 4 | 2.374 | 12.88 | -21.70 | 1.000004 | 0.01 | 2.98 | -4.95 | 0.896 |
| 5 | 2.361 | 12.75 | -22.13 | 1.000004 | 0.01 | 2.99 | -4.90 | 0.896 |
| 6 | 2.347 | 12.60 | -22.12 | 1.000004 | 0.01 | 2.99 | -4.84 | 0.896 |
| 7 | 2.335 | 12.44 | -21.85 | 1.000004 | 0.01 | 3.00 | -4.76 | 0.896 |

## bias_code at tt

tt, 25 C, 1.8 V, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.438 | 12.43 | -17.47 | 1.000003 | 0.01 | 2.59 | -6.33 | 0.921 |
| 1 | 2.435 | 12.71 | -17.94 | 1.000003 | 0.01 | 2.55 | -5.69 | 0.931 |
| 2 | 2.433 | 12.96 | -18.40 | 1.000003 | 0.01 | 2.52 | -5.06 | 0.942 |
| 3 | 2.430 | 13.19 | -18.87 | 1.000003 | 0.01 | 2.49 | -4.43 | 0.953 |
| 4 | 2.427 | 13.39 | -19.31 | 1.000003 | 0.01 | 2.46 | -3.79 | 0.964 |
| 5 | 2.425 | 13.57 | -19.73 | 1.000003 | 0.01 | 2.44 | -3.13 | 0.977 |
| 6 | 2.423 | 13.73 | -20.09 | 1.000003 | 0.01 | 2.42 | -2.45 | 0.992 |
| 7 | 2.421 | 13.87 | -20.41 | 1.000003 | 0.01 | 2.40 | -1.74 | 1.009 |

## bias_code at ss_cold

ss, -40 C, 1.7 V, resistors and capacitors high, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.397 | 11.63 | -18.02 | 1.000004 | 0.01 | 2.23 | -8.23 | 0.943 |
| 1 | 2.394 | 11.94 | -18.52 | 1.000004 | 0.01 | 2.19 | -7.66 | 0.950 |
| 2 | 2.391 | 12.23 | -19.01 | 1.000004 | 0.01 | 2.16 | -7.11 | 0.957 |
| 3 | 2.389 | 12.49 | -19.49 | 1.000004 | 0.01 | 2.13 | -6.59 | 0.964 |
| 4 | 2.386 | 12.73 | -19.95 | 1.000004 | 0.01 | 2.10 | -6.07 | 0.972 |
| 5 | 2.384 | 12.95 | -20.38 | 1.000004 | 0.01 | 2.08 | -5.55 | 0.980 |
| 6 | 2.382 | 13.15 | -20.78 | 1.000004 | 0.01 | 2.06 | -5.04 | 0.988 |
| 7 | 2.380 | 13.33 | -21.13 | 1.000004 | 0.01 | 2.04 | -4.53 | 0.997 |

## Misses

No figure misses a row.

## Failed runs

None.
