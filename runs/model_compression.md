Written by scripts/model_curves.py (`make model-compression`). Do not edit by hand.

# Gain compression of the model against the transistors

The model bench was run at the five corners on revision 5de51c7-dirty of the project, copied at the start of the record (files fingerprint 5091a2b0c183). lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted a1, a3 and soft limit were then given to model/lna_model.sv, whose one-tone gain was taken from -40 to 5 dBm in 1 dB steps (Icarus, the DFT of the tone2 bench on a 25 ns window, the model's noise off). The transistor column is the model bench's own one-tone sweep of the extracted core, whose last point is the one point compared beyond 1 dB. P1dB is the available input power where the gain has fallen 1 dB below its value at the lowest power, interpolated between sweep points.

| Corner | Model gain (dB) | Model P1dB (dBm) | Transistor P1dB (dBm) | Model compression at the last point (dB) | Transistor compression there (dB) | Difference (dB) | Model output at 5 dBm in (dBm) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.37 | -14.53 | -14.26 | -1.45 | -1.28 | -0.17 | 1.02 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.81 | -16.83 | -16.43 | -2.64 | -1.92 | -0.72 | -1.84 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 12.61 | -9.71 | not reached by -13 | -0.36 | -0.40 | +0.03 | 5.36 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 13.43 | -13.70 | -13.80 | -1.18 | -1.17 | -0.02 | 2.03 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.30 | -13.04 | -13.02 | -1.01 | -1.00 | -0.01 | 1.43 |

## Model gain against input power

| Input (dBm) | tt (dB) | ss_cold (dB) | ff_hot (dB) | ff_cold (dB) | ff_hot_rchigh (dB) |
|---|---|---|---|---|---|
| -40 | 13.37 | 12.81 | 12.61 | 13.43 | 12.30 |
| -30 | 13.34 | 12.77 | 12.60 | 13.42 | 12.28 |
| -20 | 13.10 | 12.35 | 12.56 | 13.23 | 12.11 |
| -15 | 12.48 | 11.24 | 12.41 | 12.72 | 11.68 |
| -10 | 10.22 | 7.73 | 11.70 | 10.92 | 10.16 |
| -5 | 5.81 | 3.04 | 9.33 | 6.76 | 6.13 |
| 0 | 0.98 | -1.86 | 5.16 | 1.96 | 1.36 |
| 5 | -3.98 | -6.84 | 0.36 | -2.97 | -3.57 |

## Failed runs

None.
