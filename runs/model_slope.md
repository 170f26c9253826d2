Written by scripts/model_curves.py (`make model-slope`). Do not edit by hand.

# Two-tone slopes of the model

The model bench was run at the five corners on revision 8392c82 of the project, copied at the start of the record (files fingerprint 9b17c3a2338a). lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted model then ran a two-tone test in Icarus at 2.440 and 2.460 GHz with -50 to -20 dBm per tone in 5 dB steps, measured by the DFT of the tone2 bench (the worse IM3 side, the model's noise off). The slopes are straight-line fits of output power against input power up to -20 dBm per tone. A cubic gives 1 for the tones and 3 for the third-order products. The sweep stops at -20 dBm per tone because above it the two tones together drive the cubic past its turning point at some corners, and the higher-order products then fail the DFT's settling check.

| Corner | Tone slope (dB/dB) | IM3 slope (dB/dB) | Model IIP3 at -30 dBm (dBm) |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 0.982 | 3.006 | -3.97 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 0.969 | 3.000 | -6.35 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 0.987 | 3.046 | -2.19 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 0.977 | 3.002 | -4.97 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 0.976 | 3.000 | -5.29 |

## Points at tt

| Input per tone (dBm) | Tone out (dBm) | IM3 out (dBm) | Tone less IM3 (dB) |
|---|---|---|---|
| -50 | -35.53 | -127.69 | 92.16 |
| -45 | -30.53 | -112.69 | 82.16 |
| -40 | -25.53 | -97.69 | 72.15 |
| -35 | -20.55 | -82.68 | 62.13 |
| -30 | -15.59 | -67.65 | 52.06 |
| -25 | -10.74 | -52.59 | 41.85 |
| -20 | -6.21 | -37.49 | 31.28 |

## Failed runs

None.
