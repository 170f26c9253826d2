Written by scripts/model_curves.py (`make model-slope`). Do not edit by hand.

# Two-tone slopes of the model

The model bench was run at the five corners on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted model then ran a two-tone test in Icarus at 2.440 and 2.460 GHz with -50 to -20 dBm per tone in 5 dB steps, measured by the DFT of the tone2 bench (the worse IM3 side, the model's noise off). The slopes are straight-line fits of output power against input power up to -20 dBm per tone. A cubic gives 1 for the tones and 3 for the third-order products. The sweep stops at -20 dBm per tone because above it the two tones together drive the cubic past its turning point at some corners, and the higher-order products then fail the DFT's settling check.

| Corner | Tone slope (dB/dB) | IM3 slope (dB/dB) | Model IIP3 at -30 dBm (dBm) |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 0.983 | 3.000 | -3.88 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 0.970 | 3.000 | -6.24 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 0.989 | 3.017 | -1.94 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 0.980 | 3.000 | -4.56 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 0.977 | 3.000 | -5.03 |

## Points at tt

| Input per tone (dBm) | Tone out (dBm) | IM3 out (dBm) | Tone less IM3 (dB) |
|---|---|---|---|
| -50 | -36.61 | -128.92 | 92.31 |
| -45 | -31.61 | -113.92 | 82.30 |
| -40 | -26.62 | -98.92 | 72.30 |
| -35 | -21.63 | -83.92 | 62.29 |
| -30 | -16.68 | -68.92 | 52.24 |
| -25 | -11.81 | -53.92 | 42.10 |
| -20 | -7.27 | -38.92 | 31.65 |

## Failed runs

None.
