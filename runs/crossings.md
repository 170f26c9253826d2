Written by scripts/crossings.py (`make crossings`). Do not edit by hand.

# Crossings

The sparam, powerup and tone2 benches were run at each of 28 crossings of the ranges, in normal mode (hg 0) and in high gain (hg 1), on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). Every process (tt, ss, ff, sf, fs) is run at -40 and 105 C and at 1.7 and 1.9 V. The resistors and capacitors are set high and low against ff and ss, and nominal against the others. Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

In high gain the fourth Rb arm RH raises the bias current and the de-Q resistor Rdeq is switched off the tank. Each run sets hg to 0 and then to 1 through the parameter hg of benches/package.spice, with en at 1. The I_DD and power columns of the high-gain table are the supply current and power in high gain.

The runs use the scratch configuration build/records/crossings/crossings.toml, which scripts/crossings.py writes with the library and benches of signoff/partrack_lna.toml and which CI never reads. The figures are those that each run logged, without mismatch samples.

A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V with high resistors and capacitors. Each mode is judged by its own rows, normal mode by the rows that name no mode and high gain by the rows at hg 1. ✗ marks a figure that misses a row of its mode, and ○ one of normal mode that meets its rows but misses the design aim. A run that failed reads failed.

## Normal mode

| Crossing | S21 (dB) | S11 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 13.16 | -17.61 | 1.000003 | 1.000565 | 2.095 | 0.495 | 2.814 | 4.78 | -4.89 |
| tt_cold_1v9 | 13.31 | -17.63 | 1.000003 | 1.000558 | 2.082 | 0.530 | 2.956 | 5.62 | -4.53 |
| tt_hot_1v7 | 12.65 | -18.21 | 1.000003 | 1.000583 | 2.162 | 0.592 | 3.983 | 6.77 | -2.94 |
| tt_hot_1v9 | 12.84 | -18.10 | 1.000003 | 1.000576 | 2.144 | 0.702 | 4.108 | 7.80 | -2.44 |
| ss_cold_1v7_rchigh | 12.40 | -18.23 | 1.000004 | 1.000597 | 2.119 | 0.441 | 2.277 | 3.87 | -5.70 |
| ss_cold_1v7_rclow | 13.24 | -19.22 | 1.000002 | 1.000550 | 2.110 | 0.519 | 3.901 | 6.63 | -3.13 |
| ss_cold_1v9_rchigh | 12.56 | -18.13 | 1.000004 | 1.000591 | 2.105 | 0.470 | 2.389 | 4.54 | -5.31 |
| ss_cold_1v9_rclow | 13.39 | -19.21 | 1.000002 | 1.000542 | 2.095 | 0.586 | 4.085 | 7.76 | -2.54 |
| ss_hot_1v7_rchigh | 11.87 | -19.50 | 1.000004 | 1.000610 | 2.194 | 0.567 | 3.290 | 5.59 | -3.35 |
| ss_hot_1v7_rclow | 12.25 | -19.84 | 1.000003 | 1.000588 | 2.238 | 0.538 | 6.582 | 11.2 | -1.18 |
| ss_hot_1v9_rchigh | 12.05 | -19.34 | 1.000004 | 1.000605 | 2.177 | 0.661 | 3.388 | 6.44 | -2.84 |
| ss_hot_1v9_rclow | 12.59 | -19.84 | 1.000003 | 1.000575 | 2.206 | 0.682 | 6.784 | 12.9 | 1.37 |
| ff_cold_1v7_rchigh | 12.97 | -17.07 | 1.000004 | 1.000570 | 2.068 | 0.494 | 2.291 | 3.90 | -5.71 |
| ff_cold_1v7_rclow | 13.75 | -17.91 | 1.000002 | 1.000518 | 2.066 | 0.578 | 3.721 | 6.33 | -4.00 |
| ff_cold_1v9_rchigh | 13.17 | -17.06 | 1.000004 | 1.000562 | 2.053 | 0.525 | 2.413 | 4.58 | -5.43 |
| ff_cold_1v9_rclow | 13.91 | -18.07 | 1.000002 | 1.000509 | 2.052 | 0.629 | 3.935 | 7.48 | -3.59 |
| ff_hot_1v7_rchigh | 12.54 | -16.93 | 1.000004 | 1.000582 | 2.085 | 0.623 | 3.131 | 5.32 | -4.53 |
| ff_hot_1v7_rclow | 13.13 | -17.45 | 1.000003 | 1.000547 | 2.121 | 0.621 | 5.273 | 8.96 | -2.25 |
| ff_hot_1v9_rchigh | 12.74 | -16.89 | 1.000004 | 1.000575 | 2.071 | 0.697 | 3.266 | 6.20 | -4.22 |
| ff_hot_1v9_rclow | 13.35 | -17.41 | 1.000003 | 1.000536 | 2.100 | 0.753 | 5.494 | 10.4 | -1.62 |
| sf_cold_1v7 | 13.13 | -17.57 | 1.000003 | 1.000564 | 2.105 | 0.482 | 2.750 | 4.68 | -5.07 |
| sf_cold_1v9 | 13.29 | -17.60 | 1.000003 | 1.000557 | 2.091 | 0.516 | 2.901 | 5.51 | -4.68 |
| sf_hot_1v7 | 12.70 | -18.08 | 1.000003 | 1.000579 | 2.164 | 0.616 | 3.878 | 6.59 | -3.09 |
| sf_hot_1v9 | 12.87 | -18.01 | 1.000003 | 1.000572 | 2.148 | 0.708 | 4.017 | 7.63 | -2.65 |
| fs_cold_1v7 | 13.17 | -17.66 | 1.000003 | 1.000566 | 2.087 | 0.502 | 2.875 | 4.89 | -4.73 |
| fs_cold_1v9 | 13.31 | -17.66 | 1.000003 | 1.000560 | 2.074 | 0.544 | 3.010 | 5.72 | -4.37 |
| fs_hot_1v7 | 12.59 | -18.34 | 1.000003 | 1.000587 | 2.162 | 0.564 | 4.146 | 7.05 | -2.76 |
| fs_hot_1v9 | 12.80 | -18.20 | 1.000003 | 1.000579 | 2.142 | 0.687 | 4.261 | 8.09 | -2.11 |

## High gain

| Crossing | S21 (dB) | S11 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 14.19 ✗ | -16.63 | 1.000003 | 1.000548 | 2.030 | 0.384 | 4.048 | 6.88 | -4.14 |
| tt_cold_1v9 | 14.34 ✗ | -16.63 | 1.000003 | 1.000541 | 2.017 | 0.411 | 4.266 | 8.10 | -3.37 |
| tt_hot_1v7 | 13.35 ✗ | -17.53 | 1.000003 | 1.000578 | 2.130 | 0.497 | 6.221 | 10.6 | -2.24 |
| tt_hot_1v9 | 13.63 ✗ | -17.37 | 1.000003 | 1.000567 | 2.103 | 0.588 | 6.431 | 12.2 | -0.19 |
| ss_cold_1v7_rchigh | 13.35 ✗ | -17.20 | 1.000004 | 1.000581 | 2.050 | 0.335 | 3.244 | 5.52 | -5.62 |
| ss_cold_1v7_rclow | 14.26 ✗ | -18.27 | 1.000002 | 1.000536 | 2.059 | 0.436 | 6.198 | 10.5 | -2.49 |
| ss_cold_1v9_rchigh | 13.51 ✗ | -17.09 | 1.000004 | 1.000575 | 2.035 | 0.356 | 3.411 | 6.48 | -4.87 |
| ss_cold_1v9_rclow | 14.45 ✗ | -18.22 | 1.000002 | 1.000526 | 2.040 | 0.493 | 6.540 | 12.4 | -1.02 |
| ss_hot_1v7_rchigh | 12.57 ✗ | -18.79 | 1.000004 | 1.000602 | 2.150 | 0.475 | 5.074 | 8.63 | -2.40 |
| ss_hot_1v7_rclow | 12.10 ✗ | -18.38 | 1.000003 | 1.000618 | 2.287 | 0.448 | 9.231 | 15.7 | -5.07 |
| ss_hot_1v9_rchigh | 12.82 ✗ | -18.55 | 1.000004 | 1.000593 | 2.126 | 0.546 | 5.232 | 9.94 | -0.79 |
| ss_hot_1v9_rclow | 12.75 ✗ | -18.78 | 1.000003 | 1.000596 | 2.228 | 0.561 | 11.72 | 22.3 | -2.44 |
| ff_cold_1v7_rchigh | 13.97 ✗ | -16.08 | 1.000004 | 1.000550 | 1.992 | 0.371 | 3.093 | 5.26 | -5.19 |
| ff_cold_1v7_rclow | 14.81 ✗ | -16.90 | 1.000002 | 1.000502 | 2.011 | 0.471 | 5.480 | 9.32 | -2.31 |
| ff_cold_1v9_rchigh | 14.14 ✗ | -16.01 | 1.000004 | 1.000543 | 1.978 | 0.393 | 3.259 | 6.19 | -4.36 |
| ff_cold_1v9_rclow | 14.96 ✗ | -17.04 | 1.000002 | 1.000494 | 1.999 | 0.511 | 5.828 | 11.1 | -1.50 |
| ff_hot_1v7_rchigh | 13.31 ✗ | -16.25 | 1.000004 | 1.000569 | 2.032 | 0.488 | 4.328 | 7.36 | -3.80 |
| ff_hot_1v7_rclow | 13.66 ✗ | -16.64 | 1.000003 | 1.000554 | 2.115 | 0.519 | 8.388 | 14.3 | -2.89 |
| ff_hot_1v9_rchigh | 13.49 ✗ | -16.24 | 1.000004 | 1.000562 | 2.020 | 0.526 | 4.516 | 8.58 | -3.11 |
| ff_hot_1v9_rclow | 14.00 ✗ | -16.56 | 1.000003 | 1.000537 | 2.082 | 0.640 | 8.958 | 17.0 | 0.26 |
| sf_cold_1v7 | 14.16 ✗ | -16.62 | 1.000003 | 1.000547 | 2.040 | 0.371 | 3.952 | 6.72 | -4.57 |
| sf_cold_1v9 | 14.32 ✗ | -16.62 | 1.000003 | 1.000540 | 2.026 | 0.398 | 4.179 | 7.94 | -3.75 |
| sf_hot_1v7 | 13.46 ✗ | -17.41 | 1.000003 | 1.000571 | 2.126 | 0.514 | 5.997 | 10.2 | -1.81 |
| sf_hot_1v9 | 13.67 ✗ | -17.31 | 1.000003 | 1.000563 | 2.105 | 0.585 | 6.221 | 11.8 | -0.34 |
| fs_cold_1v7 | 14.21 ✗ | -16.64 | 1.000003 | 1.000549 | 2.022 | 0.395 | 4.143 | 7.04 | -3.81 |
| fs_cold_1v9 | 14.36 ✗ | -16.62 | 1.000003 | 1.000542 | 2.009 | 0.424 | 4.353 | 8.27 | -3.04 |
| fs_hot_1v7 | 13.17 ✗ | -17.67 | 1.000003 | 1.000587 | 2.143 | 0.472 | 6.482 | 11.0 | -3.08 |
| fs_hot_1v9 | 13.55 ✗ | -17.46 | 1.000003 | 1.000572 | 2.105 | 0.580 | 6.763 | 12.8 | -0.23 |

## Rows and aims

| Figure | Normal mode | High gain | Design aim, normal mode |
|---|---|---|---|
| S21 (dB) | at least 11 (row s21_guaranteed); at least 10 (row s21) | at least 15 (row s21_hg) | at least 11 |
| S11 (dB) | at most -8 (row s11) | at most -8 (row s11_hg) | at most -10 |
| mu | at least 1 (row mu) | at least 1 (row mu_hg) |  |
| mu' | at least 1 (row mu_prime) | at least 1 (row mu_prime_hg) |  |
| Q_s | 2 to 2.5 (row qs) | none |  |
| V_DS of M1 (V) | none | none |  |
| I_DD (mA) | at least 1 (row startup) | none |  |
| Power (mW) | none | none |  |
| IIP3 (dBm) | at least -10 (row iip3) | at least -15 (row iip3_hg) | at least -7 |

The rows current_hg, power, power_hg hold at some corners only and are not judged at the crossings.

## Misses

### Normal mode

No figure misses a row of normal mode.

### High gain

- S21 (dB) misses at least 15 (row s21_hg) at 28 of 28 crossings, worst 12.10 at ss_hot_1v7_rclow and nearest 14.96 at ff_cold_1v9_rclow.

## Missed aims

Every figure of normal mode meets its design aim.

## Failed runs

None.
