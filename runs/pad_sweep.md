Written by scripts/pad_sweep.py (`make pad-sweep`). Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench was run at the five corners with the pad and ESD estimate at the input pad swept over 70, 100, 130 fF (the design's estimate is 100 fF) and no mismatch samples, on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. ✗ marks a figure that misses a row of signoff/partrack_lna.toml.

| Corner | Pad (fF) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 70 | -10.72 | 13.56 | 2.254 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 100 | -17.87 | 13.03 | 2.116 | 1.000000 |
| tt (tt, 25 C, 1.8 V) | 130 | -9.76 | 12.09 | 1.897 ✗ | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 70 | -10.87 | 12.88 | 2.244 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 100 | -18.23 | 12.40 | 2.119 | 1.000000 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 130 | -9.92 | 11.49 | 1.908 ✗ | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 70 | -10.66 | 13.94 | 2.250 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 100 | -17.41 | 13.35 | 2.100 | 1.000000 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 130 | -9.62 | 12.38 | 1.875 ✗ | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 70 | -10.57 | 14.32 | 2.209 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 100 | -17.91 | 13.74 | 2.066 | 1.000000 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 130 | -9.86 | 12.79 | 1.848 ✗ | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 70 | -11.61 | 13.07 | 2.220 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 100 | -16.93 | 12.54 | 2.085 | 1.000000 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 130 | -9.58 | 11.61 | 1.873 ✗ | 1.000000 |

## Misses

- qs 1.897 at tt with 130 fF (row qs)
- qs 1.908 at ss_cold with 130 fF (row qs)
- qs 1.875 at ff_hot with 130 fF (row qs)
- qs 1.848 at ff_cold with 130 fF (row qs)
- qs 1.873 at ff_hot_rchigh with 130 fF (row qs)

## L_g chosen again for the pad

L_g is a board part, so it can follow the pad once the pad cell is drawn. The sparam bench was run again with the pads of 70 and 130 fF and L_g swept over 13, 13.5, 14, 14.5, 15, 15.5, 16, 16.5, 17 nH (the design's value is 15 nH), and an L_g is kept when S21, S11 and Q_s meet their rows at all five corners.

With 70 fF, L_g of 14.5, 15, 15.5, 16, 16.5, 17 nH meets every row at every corner, and 16.5 nH gives the lowest worst-corner S11 (-17.23 dB).
With 130 fF no L_g from 13 to 17 nH meets every row at every corner.

| Corner | Pad (fF) | L_g (nH) | S11 (dB) | S21 (dB) | Q_s | Lowest mu |
|---|---|---|---|---|---|---|
| tt | 70 | 16.5 | -18.84 | 13.56 | 2.254 | 1.000000 |
| ss_cold | 70 | 16.5 | -18.66 | 12.89 | 2.245 | 1.000000 |
| ff_hot | 70 | 16.5 | -18.62 | 13.94 | 2.248 | 1.000000 |
| ff_cold | 70 | 16.5 | -18.84 | 14.32 | 2.211 | 1.000000 |
| ff_hot_rchigh | 70 | 16.5 | -17.23 | 13.03 | 2.210 | 1.000000 |

## Failed runs

None.
