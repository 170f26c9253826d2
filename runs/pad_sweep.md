Written by scripts/pad_sweep.py (`make pad-sweep`). Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench was run at the five corners with the pad and ESD estimate at the input pad swept over 70, 100, 130 fF (the design's estimate is 100 fF) and no mismatch samples, on revision 8392c82 of the project, copied at the start of the record (files fingerprint 320e2b1cb5ad). Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. ✗ marks a figure that misses a row of signoff/partrack_lna.toml.

| Corner | Pad (fF) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 70 | -9.27 | 14.93 | 2.314 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 100 | -19.82 | 14.48 | 2.194 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 130 | -11.04 | 13.60 | 1.981 ✗ | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 70 | -9.26 | 14.33 | 2.298 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 100 | -19.90 | 13.95 | 2.197 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 130 | -11.52 | 13.13 | 1.996 ✗ | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 70 | -9.35 | 15.22 | 2.332 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 100 | -19.64 | 14.68 | 2.188 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 130 | -10.43 | 13.73 | 1.961 ✗ | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 70 | -9.23 | 15.51 | 2.297 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 100 | -19.54 | 14.99 | 2.159 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 130 | -10.83 | 14.07 | 1.940 ✗ | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 70 | -10.08 | 14.60 | 2.273 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 100 | -21.57 | 14.15 | 2.157 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 130 | -10.93 | 13.30 | 1.953 ✗ | 1.000000 |

## Misses

- qs 1.981 at tt with 130 fF (row qs)
- qs 1.996 at ss_cold with 130 fF (row qs)
- qs 1.961 at ff_hot with 130 fF (row qs)
- qs 1.940 at ff_cold with 130 fF (row qs)
- qs 1.953 at ff_hot_rchigh with 130 fF (row qs)

## L_g chosen again for the pad

L_g is a board part, so it can follow the pad once the pad cell is drawn. The sparam bench was run again with the pads of 70 and 130 fF and L_g swept over 13, 13.5, 14, 14.5, 15, 15.5, 16, 16.5, 17 nH (the design's value is 14.5 nH), and an L_g is kept when S21, S11 and Q_s meet their rows at all five corners.

With 70 fF, L_g of 14.5, 15, 15.5, 16, 16.5, 17 nH meets every row at every corner, and 16 nH gives the lowest worst-corner S11 (-17.28 dB).
With 130 fF, L_g of 13, 13.5 nH meets every row at every corner, and 13 nH gives the lowest worst-corner S11 (-17.12 dB).

| Corner | Pad (fF) | L_g (nH) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|---|
| tt | 70 | 16 | -17.87 | 15.03 | 2.342 | 1.000000 |
| ss_cold | 70 | 16 | -17.28 | 14.46 | 2.332 | 1.000000 |
| ff_hot | 70 | 16 | -18.53 | 15.29 | 2.350 | 1.000000 |
| ff_cold | 70 | 16 | -18.01 | 15.60 | 2.320 | 1.000000 |
| ff_hot_rchigh | 70 | 16 | -19.77 | 14.66 | 2.289 | 1.000000 |
| tt | 130 | 13 | -17.44 | 14.00 | 2.075 | 1.000000 |
| ss_cold | 130 | 13 | -17.79 | 13.51 | 2.084 | 1.000000 |
| ff_hot | 130 | 13 | -17.12 | 14.17 | 2.061 | 1.000000 |
| ff_cold | 130 | 13 | -17.25 | 14.47 | 2.033 | 1.000000 |
| ff_hot_rchigh | 130 | 13 | -19.47 | 13.72 | 2.049 | 1.000000 |

## Failed runs

None.
