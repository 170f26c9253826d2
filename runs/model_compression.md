Written by scripts/model_curves.py (`make model-compression`). Do not edit by hand.

# Gain compression of the model against the transistors

The model bench was run at the five corners on revision a9fdd2a of the project, copied at the start of the record (files fingerprint b2f2e3f12696). lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted a1, a3 and soft limit were then given to model/lna_model.sv, whose one-tone gain was taken from -40 to 5 dBm in 1 dB steps (Icarus, the DFT of the tone2 bench on a 25 ns window, the model's noise off). The transistor column is the model bench's own one-tone sweep of the extracted core, whose last point is the one point compared beyond 1 dB. P1dB is the available input power where the gain has fallen 1 dB below its value at the lowest power, interpolated between sweep points.

| Corner | Model gain (dB) | Model P1dB (dBm) | Transistor P1dB (dBm) | Model compression at the last point (dB) | Transistor compression there (dB) | Difference (dB) | Model output at 5 dBm in (dBm) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 14.47 | -13.66 | -13.74 | -1.17 | -1.16 | -0.01 | 3.02 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 13.94 | -15.93 | -15.45 | -2.08 | -1.63 | -0.46 | 0.19 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 14.67 | -12.47 | not reached by -13 | -0.86 | -0.97 | +0.11 | 4.56 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.98 | -14.61 | -14.67 | -1.48 | -1.47 | -0.01 | 2.58 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 14.14 | -14.88 | -14.53 | -1.59 | -1.38 | -0.21 | 1.44 |

## Model gain against input power

| Input (dBm) | tt (dB) | ss_cold (dB) | ff_hot (dB) | ff_cold (dB) | ff_hot_rchigh (dB) |
|---|---|---|---|---|---|
| -40 | 14.47 | 13.94 | 14.67 | 14.98 | 14.14 |
| -30 | 14.45 | 13.91 | 14.65 | 14.96 | 14.12 |
| -20 | 14.25 | 13.57 | 14.52 | 14.71 | 13.85 |
| -15 | 13.75 | 12.69 | 14.15 | 14.08 | 13.18 |
| -10 | 11.96 | 9.64 | 12.81 | 11.78 | 10.71 |
| -5 | 7.76 | 5.04 | 9.18 | 7.37 | 6.24 |
| 0 | 2.96 | 0.15 | 4.47 | 2.53 | 1.39 |
| 5 | -1.98 | -4.81 | -0.44 | -2.42 | -3.56 |

## Failed runs

None.
