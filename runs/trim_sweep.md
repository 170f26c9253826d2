Written by scripts/trim_sweep.py (`make trim-sweep`). Do not edit by hand.

# Trim codes

The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code switches a binary bank of MIM capacitors (30 fF units) onto the drain tank and so moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so the bias current. benches/package.spice drives the trim pins from the parameters tank_code and bias_code.

The sparam, noise and tone2 benches were run at the five corners with tank_code swept over 0 to 7 at bias_code 4, and with bias_code swept over 0 to 7 at tank_code 4, without mismatch samples, in normal mode (hg 0), on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. The figures are those that each run logged. The S21 peak is found over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, from a parabola through the highest point and its two neighbours. The lowest mu is taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. ✗ marks a figure that misses a row.

Every run is in normal mode: hg stays 0 and en 1, as benches/package.spice sets them. The figures are judged against the rows of signoff/partrack_lna.toml that name no mode (iip3, mu, nf, s11, s21, s21_guaranteed). The same sweeps in high gain are in runs/trim_sweep_hg.md.

The runs use the scratch configuration build/records/trim_sweep/trim_sweep.toml, which the script writes with the library, cells and benches of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. CI never reads it.

## Findings

- A higher tank_code lowers the S21 peak, by about 10 MHz a code at tt (2.453 GHz at code 0, 2.379 GHz at code 7).
- The code that puts the S21 peak nearest 2.44 GHz is 1 at tt; 0 at ss_cold and ff_hot_rchigh; 4 at ff_hot and ff_cold.
- At ss_cold even code 0 leaves the peak 18 MHz below 2.44 GHz, so the bank runs out of range there.
- At ff_hot_rchigh even code 0 leaves the peak 31 MHz below 2.44 GHz, so the bank runs out of range there.
- S21 at 2.44 GHz changes by at most 0.68 dB over the tank codes at any corner.
- A higher bias_code raises V_GS of M1 at tt, and S21 rises, NF falls and IIP3 rises with it.
- From bias_code 0 to 7 at tt, V_GS of M1 goes from 0.921 to 1.008 V, S21 from 12.11 to 13.48 dB, NF from 2.62 to 2.43 dB and IIP3 from -5.94 to -1.25 dBm.
- From bias_code 0 to 7 at ss_cold, V_GS of M1 goes from 0.942 to 0.996 V, S21 from 11.34 to 12.98 dB, NF from 2.26 to 2.07 dB and IIP3 from -7.93 to -4.10 dBm.
- The bias code moves IIP3 the most at ff_hot, by 5.98 dB over the codes.
- Every bias_code keeps mu above 1 at every corner that ran.
- The lowest mu of both sweeps is 1.000002, at 0.01 GHz (bias_code=7 at ff_cold).
- S21 at 2.44 GHz lies between 11.34 dB (bias_code=0 at ss_cold) and 14.14 dB (bias_code=7 at ff_cold) over both sweeps.

## Choice of corner

| Corner | S21 peak at tank_code 4 (GHz) | Offset (MHz) | tank_code nearest 2.44 GHz | Its S21 peak (GHz) | IIP3 range over bias_code (dB) | S21 range over bias_code (dB) | Least margin over bias_code (dB) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 2.411 | -29 | 1 | 2.444 | 4.69 | 1.37 | 1.11 (S21, code 0) |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 2.371 | -69 | 0 | 2.422 | 3.83 | 1.64 | 0.34 (S21, code 0) |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 2.441 | +1 | 4 | 2.441 | 5.98 | 0.82 | 1.01 (NF, code 0) |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 2.443 | +3 | 4 | 2.443 | 4.22 | 1.24 | 1.90 (S21, code 0) |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 2.358 | -82 | 0 | 2.409 | 2.65 | 1.27 | 0.67 (S21, code 0) |

The tank sweep is shown in full at tt and at ff_hot_rchigh, the corner whose S21 peak at the default code lies farthest from 2.44 GHz (-82 MHz), so it needs the largest correction. The bias sweep is shown in full at tt and at ss_cold, the corner where a bias code takes S21, NF or IIP3 nearest its limit (S21 0.34 dB inside it at code 0).

## tank_code at tt

tt, 25 C, 1.8 V, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.453 | 12.90 | -17.94 | 1.000003 | 0.01 | 2.49 | -3.64 | 0.963 |
| 1 | 2.444 | 12.95 | -17.90 | 1.000003 | 0.01 | 2.49 | -3.59 | 0.963 |
| 2 | 2.433 | 12.99 | -17.87 | 1.000003 | 0.01 | 2.49 | -3.49 | 0.963 |
| 3 | 2.423 | 13.02 | -17.87 | 1.000003 | 0.01 | 2.49 | -3.42 | 0.963 |
| 4 | 2.411 | 13.03 | -17.87 | 1.000003 | 0.01 | 2.49 | -3.34 | 0.963 |
| 5 | 2.401 | 13.01 | -17.90 | 1.000003 | 0.01 | 2.50 | -3.27 | 0.963 |
| 6 | 2.390 | 12.98 | -17.94 | 1.000003 | 0.01 | 2.50 | -3.20 | 0.963 |
| 7 | 2.379 | 12.94 | -18.00 | 1.000003 | 0.01 | 2.50 | -3.10 | 0.963 |

## tank_code at ff_hot_rchigh

ff, 105 C, 1.7 V, resistors and capacitors high, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.409 | 12.80 | -16.32 | 1.000004 | 0.01 | 3.01 | -4.80 | 0.895 |
| 1 | 2.398 | 12.77 | -16.43 | 1.000004 | 0.01 | 3.01 | -4.73 | 0.895 |
| 2 | 2.384 | 12.72 | -16.58 | 1.000004 | 0.01 | 3.01 | -4.65 | 0.895 |
| 3 | 2.373 | 12.64 | -16.73 | 1.000004 | 0.01 | 3.02 | -4.59 | 0.895 |
| 4 | 2.358 | 12.54 | -16.93 | 1.000004 | 0.01 | 3.02 | -4.53 | 0.895 |
| 5 | 2.346 | 12.42 | -17.13 | 1.000004 | 0.01 | 3.03 | -4.48 | 0.895 |
| 6 | 2.333 | 12.27 | -17.36 | 1.000004 | 0.01 | 3.03 | -4.43 | 0.895 |
| 7 | 2.321 | 12.12 | -17.59 | 1.000004 | 0.01 | 3.03 | -4.37 | 0.895 |

## bias_code at tt

tt, 25 C, 1.8 V, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.420 | 12.11 | -18.23 | 1.000003 | 0.01 | 2.62 | -5.94 | 0.921 |
| 1 | 2.418 | 12.37 | -18.18 | 1.000003 | 0.01 | 2.58 | -5.29 | 0.931 |
| 2 | 2.416 | 12.61 | -18.10 | 1.000003 | 0.01 | 2.55 | -4.64 | 0.941 |
| 3 | 2.413 | 12.83 | -17.99 | 1.000003 | 0.01 | 2.52 | -3.99 | 0.952 |
| 4 | 2.411 | 13.03 | -17.87 | 1.000003 | 0.01 | 2.49 | -3.34 | 0.963 |
| 5 | 2.409 | 13.20 | -17.75 | 1.000003 | 0.01 | 2.47 | -2.67 | 0.976 |
| 6 | 2.408 | 13.35 | -17.63 | 1.000003 | 0.01 | 2.45 | -1.98 | 0.991 |
| 7 | 2.406 | 13.48 | -17.53 | 1.000003 | 0.01 | 2.43 | -1.25 | 1.008 |

## bias_code at ss_cold

ss, -40 C, 1.7 V, resistors and capacitors high, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.380 | 11.34 | -18.77 | 1.000004 | 0.01 | 2.26 | -7.93 | 0.942 |
| 1 | 2.377 | 11.64 | -18.69 | 1.000004 | 0.01 | 2.22 | -7.34 | 0.949 |
| 2 | 2.375 | 11.92 | -18.57 | 1.000004 | 0.01 | 2.19 | -6.78 | 0.957 |
| 3 | 2.373 | 12.17 | -18.41 | 1.000004 | 0.01 | 2.16 | -6.23 | 0.964 |
| 4 | 2.371 | 12.40 | -18.23 | 1.000004 | 0.01 | 2.13 | -5.70 | 0.971 |
| 5 | 2.369 | 12.61 | -18.04 | 1.000004 | 0.01 | 2.11 | -5.17 | 0.979 |
| 6 | 2.367 | 12.80 | -17.83 | 1.000004 | 0.01 | 2.09 | -4.63 | 0.987 |
| 7 | 2.365 | 12.98 | -17.63 | 1.000004 | 0.01 | 2.07 | -4.10 | 0.996 |

## Misses

No figure misses a row.

## Failed runs

None.
