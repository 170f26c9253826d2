Written by scripts/model_curves.py (`make model-slope`). Do not edit by hand.

# Two-tone slopes of the model

The model bench was run at the five corners on revision 5de51c7-dirty of the project, copied at the start of the record (files fingerprint 0759185cfe27). lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted model then ran a two-tone test in Icarus at 2.440 and 2.460 GHz with -50 to -20 dBm per tone in 5 dB steps, measured by the DFT of the tone2 bench (the worse IM3 side, the model's noise off). The slopes are straight-line fits of output power against input power up to -20 dBm per tone. A cubic gives 1 for the tones and 3 for the third-order products. The sweep stops at -20 dBm per tone because above it the two tones together drive the cubic past its turning point at some corners, and the higher-order products then fail the DFT's settling check.

| Corner | Tone slope (dB/dB) | IM3 slope (dB/dB) | Model IIP3 at -30 dBm (dBm) |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 0.978 | 3.000 | -4.92 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 0.961 | 3.000 | -7.26 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 0.995 | 3.131 | 2.77 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 0.982 | 3.029 | -3.75 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 0.984 | 3.004 | -3.39 |

## Points at tt

| Input per tone (dBm) | Tone out (dBm) | IM3 out (dBm) | Tone less IM3 (dB) |
|---|---|---|---|
| -50 | -36.63 | -126.88 | 90.24 |
| -45 | -31.63 | -111.88 | 80.24 |
| -40 | -26.64 | -96.88 | 70.24 |
| -35 | -21.66 | -81.88 | 60.22 |
| -30 | -16.71 | -66.88 | 50.17 |
| -25 | -11.89 | -51.88 | 39.99 |
| -20 | -7.47 | -36.88 | 29.41 |

## Failed runs

None.
