Written by scripts/model_curves.py (`make model-compression`). Do not edit by hand.

# Gain compression of the model against the transistors

The model bench was run at the five corners on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted a1, a3 and soft limit were then given to model/lna_model.sv, whose one-tone gain was taken from -40 to 5 dBm in 1 dB steps (Icarus, the DFT of the tone2 bench on a 25 ns window, the model's noise off). The transistor column is the model bench's own one-tone sweep of the extracted core, whose last point is the one point compared beyond 1 dB. P1dB is the available input power where the gain has fallen 1 dB below its value at the lowest power, interpolated between sweep points.

| Corner | Model gain (dB) | Model P1dB (dBm) | Transistor P1dB (dBm) | Model compression at the last point (dB) | Transistor compression there (dB) | Difference (dB) | Model output at 5 dBm in (dBm) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.39 | -13.51 | -13.36 | -1.12 | -1.07 | -0.05 | 2.07 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.71 | -15.83 | -15.20 | -2.02 | -1.54 | -0.49 | -0.93 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.75 | -11.84 | not reached by -13 | -0.75 | -0.78 | +0.03 | 4.16 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.17 | -14.16 | -13.96 | -1.33 | -1.20 | -0.13 | 2.18 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.87 | -14.65 | -14.03 | -1.49 | -1.21 | -0.28 | 0.41 |

## Model gain against input power

| Input (dBm) | tt (dB) | ss_cold (dB) | ff_hot (dB) | ff_cold (dB) | ff_hot_rchigh (dB) |
|---|---|---|---|---|---|
| -40 | 13.39 | 12.71 | 13.75 | 14.17 | 12.87 |
| -30 | 13.37 | 12.68 | 13.74 | 14.15 | 12.84 |
| -20 | 13.17 | 12.35 | 13.62 | 13.92 | 12.59 |
| -15 | 12.69 | 11.49 | 13.30 | 13.36 | 11.96 |
| -10 | 10.98 | 8.51 | 12.18 | 11.29 | 9.63 |
| -5 | 6.80 | 3.92 | 8.73 | 6.95 | 5.21 |
| 0 | 2.01 | -0.96 | 4.06 | 2.13 | 0.37 |
| 5 | -2.93 | -5.93 | -0.84 | -2.82 | -4.59 |

## Failed runs

None.
