Written by scripts/model_curves.py (`make model-compression`). Do not edit by hand.

# Gain compression of the model against the transistors

The model bench was run at the five corners on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted a1, a3 and soft limit were then given to model/lna_model.sv, whose one-tone gain was taken from -40 to 5 dBm in 1 dB steps (Icarus, the DFT of the tone2 bench on a 25 ns window, the model's noise off). The transistor column is the model bench's own one-tone sweep of the extracted core, whose last point is the one point compared beyond 1 dB. P1dB is the available input power where the gain has fallen 1 dB below its value at the lowest power, interpolated between sweep points.

| Corner | Model gain (dB) | Model P1dB (dBm) | Transistor P1dB (dBm) | Model compression at the last point (dB) | Transistor compression there (dB) | Difference (dB) | Model output at 5 dBm in (dBm) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.02 | -13.20 | not reached by -13 | -1.05 | -0.99 | -0.06 | 1.99 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.39 | -15.54 | -14.87 | -1.87 | -1.44 | -0.43 | -0.96 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.34 | -11.40 | not reached by -13 | -0.67 | -0.69 | +0.03 | 4.21 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 13.74 | -13.67 | -13.54 | -1.17 | -1.11 | -0.06 | 2.26 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.53 | -14.23 | -13.64 | -1.35 | -1.12 | -0.23 | 0.47 |

## Model gain against input power

| Input (dBm) | tt (dB) | ss_cold (dB) | ff_hot (dB) | ff_cold (dB) | ff_hot_rchigh (dB) |
|---|---|---|---|---|---|
| -40 | 13.02 | 12.39 | 13.34 | 13.74 | 12.53 |
| -30 | 13.00 | 12.35 | 13.33 | 13.72 | 12.50 |
| -20 | 12.82 | 12.05 | 13.22 | 13.52 | 12.27 |
| -15 | 12.38 | 11.25 | 12.94 | 13.02 | 11.70 |
| -10 | 10.79 | 8.43 | 11.93 | 11.22 | 9.60 |
| -5 | 6.70 | 3.88 | 8.73 | 7.00 | 5.25 |
| 0 | 1.93 | -1.00 | 4.11 | 2.20 | 0.42 |
| 5 | -3.01 | -5.96 | -0.79 | -2.74 | -4.53 |

## Failed runs

None.
