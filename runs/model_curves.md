Written by scripts/model_curves.py (`make model-curves`) on revision 5ec0456. Do not edit by hand.

# The model against the transistors

The model bench ran at the five corners in both modes on the extracted cells. Each run fits both modes' sets and power-down, so the two runs of a corner give the same set. The errors are the bench's own figures, each in size, against the bounds of the model rows.

| Corner | Mode | Gain (dB) | NF (dB) | Compression (dB) | P1dB (dB) | Band (dB) | IIP3 (dB) | Modes (dB) | Time constants (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | normal | 0.001 | 0.021 | 0.030 | 0.082 | 0.021 | 0.059 | 0.003 | 1.262 |
| tt | high gain | 0.003 | 0.020 | 0.052 | 0.147 | 0.017 | 0.255 | 0.003 | 1.733 |
| ss_cold | normal | 0.001 | 0.017 | 0.005 | 0.012 | 0.014 | 0.096 | 0.001 | 3.511 |
| ss_cold | high gain | 0.001 | 0.016 | 0.028 | 0.029 | 0.011 | 0.066 | 0.001 | 3.691 |
| ff_hot | normal | 0.002 | 0.024 | 0.046 | 0.128 | 0.028 | 0.421 | 0.003 | 0.270 |
| ff_hot | high gain | 0.003 | 0.024 | 0.054 | 0.084 | 0.026 | 0.081 | 0.003 | 0.998 |
| ff_cold | normal | 0.001 | 0.018 | 0.038 | 0.012 | 0.025 | 0.028 | 0.004 | 0.317 |
| ff_cold | high gain | 0.004 | 0.018 | 0.056 | 0.022 | 0.022 | 0.172 | 0.004 | 1.127 |
| ff_hot_rchigh | normal | 0.000 | 0.022 | 0.009 | 0.007 | 0.012 | 0.022 | 0.002 | 3.121 |
| ff_hot_rchigh | high gain | 0.002 | 0.021 | 0.016 | 0.001 | 0.011 | 0.026 | 0.002 | 3.288 |

## Compression

Each set ran one tone from -40 to 5 dBm in 1 dB steps in Icarus (noise off, 25 ns DFT window after 10 ns). P1dB and P3dB are interpolated between steps; the transistor P1dB is the bench's own sweep, which runs from -40 dBm to its last point, beyond the 3 dB to which the set is fitted.

| Corner | Mode | Gain (dB) | Model P1dB (dBm) | Transistor P1dB (dBm) | Model P3dB (dBm) | Largest difference over the transistor sweep (dB) | Output at 5 dBm in (dBm) |
|---|---|---|---|---|---|---|---|
| tt | normal | 14.47 | -13.58 | -13.74 | -8.98 | 0.10 at -3 dBm | 4.06 |
| tt | high gain | 16.29 | -13.70 | -13.66 | -9.91 | 0.14 at -3 dBm | 4.50 |
| ss_cold | normal | 13.94 | -15.40 | -15.45 | -9.74 | 0.05 at -3 dBm | 4.12 |
| ss_cold | high gain | 15.66 | -13.93 | -14.09 | -9.57 | 0.06 at -7 dBm | 4.56 |
| ff_hot | normal | 14.67 | -13.05 | -12.93 | -9.13 | 0.15 at -3 dBm | 3.73 |
| ff_hot | high gain | 16.26 | -13.88 | -14.12 | -10.26 | 0.38 at -3 dBm | 3.97 |
| ff_cold | normal | 14.98 | -14.64 | -14.67 | -10.09 | 0.08 at -7 dBm | 3.46 |
| ff_cold | high gain | 17.10 | -14.95 | -14.93 | -11.52 | 0.38 at -3 dBm | 3.48 |
| ff_hot_rchigh | normal | 14.14 | -14.47 | -14.53 | -9.43 | 0.11 at -3 dBm | 3.65 |
| ff_hot_rchigh | high gain | 15.50 | -14.07 | -14.22 | -9.92 | 0.37 at -3 dBm | 3.75 |

| Input (dBm) | tt normal (dB) | tt hg (dB) | ss_cold normal (dB) | ss_cold hg (dB) | ff_hot normal (dB) | ff_hot hg (dB) | ff_cold normal (dB) | ff_cold hg (dB) | ff_hot_rchigh normal (dB) | ff_hot_rchigh hg (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| -40 | 14.47 | 16.29 | 13.94 | 15.66 | 14.67 | 16.26 | 14.98 | 17.10 | 14.14 | 15.50 |
| -20 | 14.26 | 16.15 | 13.58 | 15.44 | 14.53 | 16.08 | 14.72 | 16.90 | 13.86 | 15.26 |
| -15 | 13.78 | 15.66 | 12.86 | 14.91 | 14.13 | 15.58 | 14.08 | 16.12 | 13.27 | 14.72 |
| -10 | 12.07 | 13.36 | 11.08 | 12.94 | 12.24 | 13.08 | 11.93 | 12.88 | 11.47 | 12.56 |
| -5 | 8.47 | 9.19 | 7.92 | 9.09 | 8.33 | 8.73 | 8.01 | 8.32 | 7.95 | 8.43 |
| 0 | 3.92 | 4.43 | 3.77 | 4.45 | 3.64 | 3.91 | 3.35 | 3.44 | 3.47 | 3.67 |
| 5 | -0.94 | -0.50 | -0.88 | -0.44 | -1.27 | -1.03 | -1.54 | -1.52 | -1.35 | -1.25 |

## Two-tone slopes in normal mode

Tones at 2.440 and 2.460 GHz from -50 to -20 dBm per tone in 5 dB steps, the worse IM3 side. Slopes are straight-line fits up to -20 dBm per tone; a cubic gives 1 and 3.

| Corner | Tone slope (dB/dB) | IM3 slope (dB/dB) |
|---|---|---|
| tt | 0.983 | 2.996 |
| ss_cold | 0.973 | 2.950 |
| ff_hot | 0.986 | 3.065 |
| ff_cold | 0.977 | 3.002 |
| ff_hot_rchigh | 0.978 | 2.967 |
