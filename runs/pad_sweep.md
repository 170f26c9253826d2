Written by scripts/pad_sweep.py (`make pad-sweep`). Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench was run at the five corners with the pad and ESD estimate at the input pad swept over 70, 100, 130 fF (the design's estimate is 100 fF) and no mismatch samples, on revision 5de51c7-dirty of the project, copied at the start of the record (files fingerprint 37e4d48f18b1). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. ✗ marks a figure that misses a row of signoff/partrack_lna.toml.

| Corner | Pad (fF) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 70 | -8.87 | 13.83 | 2.336 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 100 | -19.75 | 13.37 | 2.213 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 130 | -10.62 | 12.44 | 1.987 ✗ | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 70 | -9.18 | 13.25 | 2.332 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 100 | -20.90 | 12.82 | 2.218 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 130 | -10.63 | 11.92 | 1.997 ✗ | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 70 | -7.97 ✗ | 13.04 | 2.420 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 100 | -16.94 | 12.61 | 2.301 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 130 | -10.62 | 11.66 | 2.060 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 70 | -8.14 | 13.86 | 2.323 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 100 | -17.39 | 13.43 | 2.209 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 130 | -11.16 | 12.53 | 1.987 ✗ | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 70 | -9.07 | 12.75 | 2.397 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 100 | -20.34 | 12.31 | 2.276 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 130 | -10.27 | 11.38 | 2.041 | 1.000000 |

## Misses

- qs 1.987 at tt with 130 fF (row qs)
- qs 1.997 at ss_cold with 130 fF (row qs)
- s11_db -7.97 at ff_hot with 70 fF (row s11)
- qs 1.987 at ff_cold with 130 fF (row qs)

## L_g chosen again for the pad

L_g is a board part, so it can follow the pad once the pad cell is drawn. The sparam bench was run again with the pads of 70 and 130 fF and L_g swept over 13, 13.5, 14, 14.5, 15, 15.5, 16, 16.5, 17 nH (the design's value is 15 nH), and an L_g is kept when S21, S11 and Q_s meet their rows at all five corners.

With 70 fF, L_g of 15.5, 16, 16.5, 17 nH meets every row at every corner, and 17 nH gives the lowest worst-corner S11 (-18.10 dB).
With 130 fF, L_g of 13, 13.5, 14, 14.5 nH meets every row at every corner, and 13.5 nH gives the lowest worst-corner S11 (-15.95 dB).

| Corner | Pad (fF) | L_g (nH) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|---|
| tt | 70 | 17 | -18.37 | 13.91 | 2.358 | 1.000000 |
| ss_cold | 70 | 17 | -18.10 | 13.31 | 2.349 | 1.000000 |
| ff_hot | 70 | 17 | -19.22 | 13.21 | 2.468 | 1.000000 |
| ff_cold | 70 | 17 | -19.34 | 14.02 | 2.368 | 1.000000 |
| ff_hot_rchigh | 70 | 17 | -18.14 | 12.81 | 2.414 | 1.000000 |
| tt | 130 | 13.5 | -18.43 | 12.86 | 2.085 | 1.000000 |
| ss_cold | 130 | 13.5 | -19.33 | 12.35 | 2.098 | 1.000000 |
| ff_hot | 130 | 13.5 | -15.95 | 12.06 | 2.157 | 1.000000 |
| ff_cold | 130 | 13.5 | -16.65 | 12.89 | 2.073 | 1.000000 |
| ff_hot_rchigh | 130 | 13.5 | -18.31 | 11.83 | 2.150 | 1.000000 |

## Failed runs

None.
