Written by scripts/pad_sweep.py (`make pad-sweep`). Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench was run at the five corners with the pad and ESD estimate at the input pad swept over 70, 100, 130 fF (the design's estimate is 100 fF) and no mismatch samples, on revision 306aeaa of the project, copied at the start of the record (files fingerprint a8f2b1f949e0). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. ✗ marks a figure that misses a row of signoff/partrack_lna.toml.

| Corner | Pad (fF) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 70 | -9.09 | 13.84 | 2.321 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 100 | -19.31 | 13.39 | 2.203 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 130 | -11.10 | 12.52 | 1.990 ✗ | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 70 | -9.27 | 13.11 | 2.300 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 100 | -19.95 | 12.73 | 2.197 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 130 | -11.36 | 11.90 | 1.995 ✗ | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 70 | -9.00 | 14.26 | 2.331 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 100 | -18.92 | 13.76 | 2.198 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 130 | -10.86 | 12.84 | 1.975 ✗ | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 70 | -9.01 | 14.67 | 2.294 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 100 | -19.01 | 14.17 | 2.163 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 130 | -11.12 | 13.27 | 1.948 ✗ | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 70 | -9.89 | 13.32 | 2.282 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 100 | -21.70 | 12.88 | 2.166 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 130 | -10.92 | 12.02 | 1.961 ✗ | 1.000000 |

## Misses

- qs 1.990 at tt with 130 fF (row qs)
- qs 1.995 at ss_cold with 130 fF (row qs)
- qs 1.975 at ff_hot with 130 fF (row qs)
- qs 1.948 at ff_cold with 130 fF (row qs)
- qs 1.961 at ff_hot_rchigh with 130 fF (row qs)

## L_g chosen again for the pad

L_g is a board part, so it can follow the pad once the pad cell is drawn. The sparam bench was run again with the pads of 70 and 130 fF and L_g swept over 13, 13.5, 14, 14.5, 15, 15.5, 16, 16.5, 17 nH (the design's value is 14.5 nH), and an L_g is kept when S21, S11 and Q_s meet their rows at all five corners.

With 70 fF, L_g of 14.5, 15, 15.5, 16, 16.5, 17 nH meets every row at every corner, and 16 nH gives the lowest worst-corner S11 (-17.21 dB).
With 130 fF, L_g of 13, 13.5 nH meets every row at every corner, and 13 nH gives the lowest worst-corner S11 (-16.85 dB).

| Corner | Pad (fF) | L_g (nH) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|---|
| tt | 70 | 16 | -17.29 | 13.96 | 2.353 | 1.000000 |
| ss_cold | 70 | 16 | -17.33 | 13.24 | 2.332 | 1.000000 |
| ff_hot | 70 | 16 | -17.32 | 14.38 | 2.362 | 1.000000 |
| ff_cold | 70 | 16 | -17.21 | 14.79 | 2.325 | 1.000000 |
| ff_hot_rchigh | 70 | 16 | -19.15 | 13.39 | 2.300 | 1.000000 |
| tt | 130 | 13 | -17.20 | 12.91 | 2.081 | 1.000000 |
| ss_cold | 130 | 13 | -17.82 | 12.28 | 2.084 | 1.000000 |
| ff_hot | 130 | 13 | -16.85 | 13.24 | 2.067 | 1.000000 |
| ff_cold | 130 | 13 | -17.07 | 13.65 | 2.035 | 1.000000 |
| ff_hot_rchigh | 130 | 13 | -19.10 | 12.44 | 2.056 | 1.000000 |

## Failed runs

None.
