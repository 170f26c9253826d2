Written by scripts/model_curves.py (`make model-slope`). Do not edit by hand.

# Two-tone slopes of the model

The model bench was run at the five corners on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. Each corner's fitted model then ran a two-tone test in Icarus at 2.440 and 2.460 GHz with -50 to -20 dBm per tone in 5 dB steps, measured by the DFT of the tone2 bench (the worse IM3 side, the model's noise off). The slopes are straight-line fits of output power against input power up to -20 dBm per tone. A cubic gives 1 for the tones and 3 for the third-order products. The sweep stops at -20 dBm per tone because above it the two tones together drive the cubic past its turning point at some corners, and the higher-order products then fail the DFT's settling check.

| Corner | Tone slope (dB/dB) | IM3 slope (dB/dB) | Model IIP3 at -30 dBm (dBm) |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 0.984 | 3.000 | -3.58 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 0.972 | 3.000 | -5.94 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 0.990 | 3.021 | -1.41 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 0.982 | 3.000 | -4.05 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 0.979 | 3.000 | -4.62 |

## Points at tt

| Input per tone (dBm) | Tone out (dBm) | IM3 out (dBm) | Tone less IM3 (dB) |
|---|---|---|---|
| -50 | -36.98 | -129.87 | 92.89 |
| -45 | -31.98 | -114.87 | 82.89 |
| -40 | -26.98 | -99.87 | 72.89 |
| -35 | -22.00 | -84.87 | 62.88 |
| -30 | -17.04 | -69.87 | 52.84 |
| -25 | -12.17 | -54.87 | 42.71 |
| -20 | -7.59 | -39.87 | 32.28 |

## Failed runs

None.
