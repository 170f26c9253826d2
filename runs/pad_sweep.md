Written by scripts/pad_sweep.py (`make pad-sweep`). Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench was run at the five corners with the pad and ESD estimate at the input pad swept over 70, 100, 130 fF (the design's estimate is 100 fF) and no mismatch samples, on revision 613b270-dirty of the project, copied at the start of the record (files fingerprint 1e50313f50e7). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. ✗ marks a figure that misses a row of signoff/partrack_lna.toml.

| Corner | Pad (fF) | S11 (dB) | S21 (dB) | Q_s |
|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 70 | -8.81 | 13.96 | 2.343 |
| tt (tt, 25 C, 1.8 V) | 100 | -19.55 | 13.50 | 2.220 |
| tt (tt, 25 C, 1.8 V) | 130 | -10.61 | 12.57 | 1.992 ✗ |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 70 | -9.14 | 13.49 | 2.341 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 100 | -20.74 | 13.06 | 2.226 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 130 | -10.57 | 12.15 | 2.002 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 70 | -7.93 ✗ | 13.11 | 2.423 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 100 | -16.82 | 12.69 | 2.305 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 130 | -10.63 | 11.74 | 2.063 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 70 | -8.10 | 13.92 | 2.326 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 100 | -17.28 | 13.50 | 2.213 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 130 | -11.18 | 12.59 | 1.990 ✗ |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 70 | -9.01 | 13.02 | 2.408 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 100 | -20.08 | 12.58 | 2.285 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 130 | -10.20 | 11.63 | 2.047 |

## Misses

- qs 1.992 at tt with 130 fF (row qs)
- s11_db -7.93 at ff_hot with 70 fF (row s11)
- qs 1.990 at ff_cold with 130 fF (row qs)

## Failed runs

None.
