Written by scripts/trim_sweep.py (`make trim-sweep`). Do not edit by hand.

# Trim codes

The LNA has two static 3-bit trims, both at code 4 unless set otherwise. tank_code switches a binary bank of MIM capacitors (30 fF units) onto the drain tank and so moves the band, and bias_code trims the resistor Rb of the constant-gm bias and so the bias current. benches/package.spice drives the trim pins from the parameters tank_code and bias_code.

The sparam, noise and tone2 benches were run at the five corners with tank_code swept over 0 to 7 at bias_code 4, and with bias_code swept over 0 to 7 at tank_code 4, without mismatch samples, on revision 5de51c7-dirty of the project, copied at the start of the record (files fingerprint f853064d4ece). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. The figures are those that each run logged. The S21 peak is found over the wide (10 MHz steps) and in-band (0.5 MHz steps) sweeps of the sparam run, from a parabola through the highest point and its two neighbours. The lowest mu is taken from 10 MHz to 20 GHz, and mu below 1 means potentially unstable. ✗ marks a figure that misses a row of signoff/partrack_lna.toml, the stability row mu among them.

## Findings

- A higher tank_code lowers the S21 peak, by about 11 MHz a code at tt (2.494 GHz at code 0, 2.414 GHz at code 7).
- The code that puts the S21 peak nearest 2.44 GHz is 5 at tt; 2 at ss_cold; 7 at ff_hot and ff_cold; 1 at ff_hot_rchigh.
- At ff_hot even code 7 leaves the peak 20 MHz above 2.44 GHz, so the bank runs out of range there.
- At ff_cold even code 7 leaves the peak 22 MHz above 2.44 GHz, so the bank runs out of range there.
- S21 at 2.44 GHz changes by at most 0.64 dB over the tank codes at any corner.
- A higher bias_code raises V_GS of M1 at tt, and S21 rises, NF falls and IIP3 rises with it.
- From bias_code 0 to 7 at tt, V_GS of M1 goes from 0.904 to 0.980 V, S21 from 12.43 to 13.84 dB, NF from 2.49 to 2.30 dB and IIP3 from -7.18 to -2.70 dBm.
- From bias_code 0 to 7 at ss_cold, V_GS of M1 goes from 0.918 to 0.972 V, S21 from 11.76 to 13.41 dB, NF from 2.15 to 1.95 dB and IIP3 from -9.54 to -5.19 dBm.
- The bias code moves IIP3 the most at ff_hot, by 9.51 dB over the codes.
- Every bias_code keeps mu above 1 at every corner that ran.

## Choice of corner

| Corner | S21 peak at tank_code 4 (GHz) | Offset (MHz) | tank_code nearest 2.44 GHz | Its S21 peak (GHz) | IIP3 range over bias_code (dB) | S21 range over bias_code (dB) | Least margin over bias_code (dB) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 2.449 | +9 | 5 | 2.438 | 4.48 | 1.41 | 1.51 (NF, code 0) |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 2.407 | -33 | 2 | 2.435 | 4.35 | 1.66 | 0.46 (IIP3, code 0) |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 2.487 | +47 | 7 | 2.460 | 9.51 | 0.46 | 1.09 (NF, code 0) |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 2.488 | +48 | 7 | 2.462 | 4.66 | 1.27 | 2.03 (NF, code 0) |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 2.403 | -37 | 1 | 2.444 | 3.80 | 1.10 | 0.90 (NF, code 0) |

The tank sweep is shown in full at tt and at ff_cold, the corner whose S21 peak at the default code lies farthest from 2.44 GHz (+48 MHz), so it needs the largest correction. The bias sweep is shown in full at tt and at ss_cold, the corner where a bias code takes S21, NF or IIP3 nearest its limit (IIP3 0.46 dB inside it at code 0).

## tank_code at tt

tt, 25 C, 1.8 V, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.494 | 13.09 | -17.87 | 1.000003 | 0.01 | 2.36 | -5.07 | 0.942 |
| 1 | 2.484 | 13.18 | -18.27 | 1.000003 | 0.01 | 2.36 | -5.00 | 0.942 |
| 2 | 2.472 | 13.27 | -18.78 | 1.000003 | 0.01 | 2.36 | -4.91 | 0.942 |
| 3 | 2.462 | 13.32 | -19.21 | 1.000003 | 0.01 | 2.36 | -4.82 | 0.942 |
| 4 | 2.449 | 13.37 | -19.75 | 1.000003 | 0.01 | 2.36 | -4.72 | 0.942 |
| 5 | 2.438 | 13.39 | -20.18 | 1.000003 | 0.01 | 2.37 | -4.65 | 0.942 |
| 6 | 2.425 | 13.39 | -20.62 | 1.000003 | 0.01 | 2.37 | -4.57 | 0.942 |
| 7 | 2.414 | 13.36 | -20.93 | 1.000003 | 0.01 | 2.37 | -4.46 | 0.942 |

## tank_code at ff_cold

ff, -40 C, 1.7 V, resistors and capacitors low, bias_code 4.

| tank_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.521 | 13.00 | -16.10 | 1.000002 | 0.01 | 1.89 | -3.66 | 0.902 |
| 1 | 2.514 | 13.11 | -16.36 | 1.000002 | 0.01 | 1.89 | -3.62 | 0.902 |
| 2 | 2.506 | 13.23 | -16.70 | 1.000002 | 0.01 | 1.89 | -3.56 | 0.902 |
| 3 | 2.498 | 13.32 | -17.00 | 1.000002 | 0.01 | 1.89 | -3.51 | 0.902 |
| 4 | 2.488 | 13.43 | -17.39 | 1.000002 | 0.01 | 1.89 | -3.45 | 0.902 |
| 5 | 2.480 | 13.51 | -17.72 | 1.000002 | 0.01 | 1.89 | -3.42 | 0.902 |
| 6 | 2.471 | 13.58 | -18.12 | 1.000002 | 0.01 | 1.89 | -3.33 | 0.902 |
| 7 | 2.462 | 13.63 | -18.46 | 1.000002 | 0.01 | 1.89 | -3.23 | 0.902 |

## bias_code at tt

tt, 25 C, 1.8 V, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.457 | 12.43 | -18.23 | 1.000003 | 0.01 | 2.49 | -7.18 | 0.904 |
| 1 | 2.455 | 12.70 | -18.64 | 1.000003 | 0.01 | 2.45 | -6.56 | 0.913 |
| 2 | 2.453 | 12.95 | -19.04 | 1.000003 | 0.01 | 2.42 | -5.94 | 0.922 |
| 3 | 2.451 | 13.17 | -19.41 | 1.000003 | 0.01 | 2.39 | -5.33 | 0.932 |
| 4 | 2.449 | 13.37 | -19.75 | 1.000003 | 0.01 | 2.36 | -4.72 | 0.942 |
| 5 | 2.447 | 13.55 | -20.06 | 1.000003 | 0.01 | 2.34 | -4.09 | 0.953 |
| 6 | 2.445 | 13.71 | -20.31 | 1.000003 | 0.01 | 2.32 | -3.42 | 0.966 |
| 7 | 2.444 | 13.84 | -20.51 | 1.000003 | 0.01 | 2.30 | -2.70 | 0.980 |

## bias_code at ss_cold

ss, -40 C, 1.7 V, resistors and capacitors high, tank_code 4.

| bias_code | S21 peak (GHz) | S21 (dB) | S11 (dB) | Lowest mu | at (GHz) | NF (dB) | IIP3 (dBm) | V_GS of M1 (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.415 | 11.76 | -19.12 | 1.000004 | 0.01 | 2.15 | -9.54 | 0.918 |
| 1 | 2.413 | 12.06 | -19.60 | 1.000004 | 0.01 | 2.11 | -8.87 | 0.925 |
| 2 | 2.411 | 12.34 | -20.07 | 1.000004 | 0.01 | 2.08 | -8.24 | 0.933 |
| 3 | 2.409 | 12.59 | -20.50 | 1.000004 | 0.01 | 2.05 | -7.62 | 0.940 |
| 4 | 2.407 | 12.82 | -20.90 | 1.000004 | 0.01 | 2.02 | -7.01 | 0.947 |
| 5 | 2.405 | 13.04 | -21.25 | 1.000004 | 0.01 | 2.00 | -6.41 | 0.955 |
| 6 | 2.403 | 13.23 | -21.54 | 1.000004 | 0.01 | 1.97 | -5.80 | 0.963 |
| 7 | 2.401 | 13.41 | -21.30 | 1.000004 | 0.01 | 1.95 | -5.19 | 0.972 |

## Misses

No figure misses a row.

## Failed runs

None.
