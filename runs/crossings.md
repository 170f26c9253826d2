Written by scripts/crossings.py (`make crossings`). Do not edit by hand.

# Crossings

The sparam, powerup and tone2 benches were run at each of 28 crossings of the ranges, in normal mode (hg 0) and in high gain (hg 1), on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). Every process (tt, ss, ff, sf, fs) is run at -40 and 105 C and at 1.7 and 1.9 V. The resistors and capacitors are set high and low against ff and ss, and nominal against the others. Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

In high gain the fourth Rb arm RH raises the bias current and the de-Q resistor Rdeq is switched off the tank. Each run sets hg to 0 and then to 1 through the parameter hg of benches/package.spice, with en at 1. The I_DD and power columns of the high-gain table are the supply current and power in high gain.

The runs use the scratch configuration build/records/crossings/crossings.toml, which scripts/crossings.py writes with the library and benches of signoff/partrack_lna.toml and which CI never reads. The figures are those that each run logged, without mismatch samples.

A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V with high resistors and capacitors. Each mode is judged by its own rows, normal mode by the rows that name no mode and high gain by the rows at hg 1. ✗ marks a figure that misses a row of its mode, and ○ one of normal mode that meets its rows but misses the design aim. A run that failed reads failed.

## Normal mode

| Crossing | S21 (dB) | S11 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 13.53 | -19.89 | 1.000003 | 1.000575 | 2.183 | 0.496 | 2.828 | 4.81 | -5.34 |
| tt_cold_1v9 | 13.69 | -20.02 | 1.000003 | 1.000568 | 2.171 | 0.530 | 2.971 | 5.65 | -4.98 |
| tt_hot_1v7 | 12.99 | -18.35 | 1.000003 | 1.000594 | 2.247 | 0.592 | 4.002 | 6.80 | -3.39 |
| tt_hot_1v9 | 13.19 | -18.69 | 1.000003 | 1.000585 | 2.230 | 0.703 | 4.128 | 7.84 | -2.89 |
| ss_cold_1v7_rchigh | 12.73 | -19.95 | 1.000004 | 1.000609 | 2.197 | 0.442 | 2.288 | 3.89 | -6.07 |
| ss_cold_1v7_rclow | 13.64 | -17.66 | 1.000002 | 1.000559 | 2.203 | 0.519 | 3.923 | 6.67 | -3.58 |
| ss_cold_1v9_rchigh | 12.89 | -20.18 | 1.000004 | 1.000602 | 2.183 | 0.470 | 2.401 | 4.56 | -5.69 |
| ss_cold_1v9_rclow | 13.79 | -17.83 | 1.000002 | 1.000550 | 2.188 | 0.586 | 4.108 | 7.81 | -3.00 |
| ss_hot_1v7_rchigh | 12.16 | -17.96 | 1.000004 | 1.000623 | 2.268 | 0.568 | 3.304 | 5.62 | -3.74 |
| ss_hot_1v7_rclow | 12.59 | -15.56 | 1.000003 | 1.000602 | 2.323 | 0.539 | 6.615 | 11.2 | -1.52 |
| ss_hot_1v9_rchigh | 12.36 | -18.27 | 1.000004 | 1.000617 | 2.252 | 0.662 | 3.402 | 6.46 | -3.23 |
| ss_hot_1v9_rclow | 12.94 | -16.02 | 1.000003 | 1.000585 | 2.293 | 0.682 | 6.819 | 13.0 | 1.00 |
| ff_cold_1v7_rchigh | 13.33 | -21.87 | 1.000004 | 1.000581 | 2.150 | 0.495 | 2.303 | 3.91 | -6.07 |
| ff_cold_1v7_rclow | 14.17 | -19.01 | 1.000002 | 1.000531 | 2.164 | 0.578 | 3.744 | 6.36 | -4.46 |
| ff_cold_1v9_rchigh | 13.53 | -21.80 | 1.000004 | 1.000573 | 2.136 | 0.525 | 2.425 | 4.61 | -5.80 |
| ff_cold_1v9_rclow | 14.34 | -19.02 | 1.000002 | 1.000522 | 2.151 | 0.630 | 3.960 | 7.52 | -4.04 |
| ff_hot_1v7_rchigh | 12.88 | -21.70 | 1.000004 | 1.000594 | 2.166 | 0.623 | 3.145 | 5.35 | -4.95 |
| ff_hot_1v7_rclow | 13.53 | -18.56 | 1.000003 | 1.000559 | 2.217 | 0.621 | 5.302 | 9.01 | -2.69 |
| ff_hot_1v9_rchigh | 13.08 | -21.60 | 1.000004 | 1.000585 | 2.152 | 0.697 | 3.281 | 6.23 | -4.65 |
| ff_hot_1v9_rclow | 13.76 | -18.92 | 1.000003 | 1.000546 | 2.198 | 0.753 | 5.524 | 10.5 | -2.05 |
| sf_cold_1v7 | 13.51 | -19.71 | 1.000003 | 1.000576 | 2.193 | 0.483 | 2.765 | 4.70 | -5.51 |
| sf_cold_1v9 | 13.67 | -19.87 | 1.000003 | 1.000569 | 2.180 | 0.516 | 2.916 | 5.54 | -5.13 |
| sf_hot_1v7 | 13.05 | -18.32 | 1.000003 | 1.000591 | 2.250 | 0.616 | 3.896 | 6.62 | -3.53 |
| sf_hot_1v9 | 13.23 | -18.61 | 1.000003 | 1.000583 | 2.235 | 0.709 | 4.037 | 7.67 | -3.10 |
| fs_cold_1v7 | 13.54 | -20.02 | 1.000003 | 1.000576 | 2.175 | 0.502 | 2.891 | 4.91 | -5.18 |
| fs_cold_1v9 | 13.70 | -20.15 | 1.000003 | 1.000568 | 2.163 | 0.544 | 3.026 | 5.75 | -4.82 |
| fs_hot_1v7 | 12.93 | -18.30 | 1.000003 | 1.000597 | 2.246 | 0.564 | 4.166 | 7.08 | -3.20 |
| fs_hot_1v9 | 13.15 | -18.71 | 1.000003 | 1.000588 | 2.227 | 0.687 | 4.281 | 8.13 | -2.56 |

## High gain

| Crossing | S21 (dB) | S11 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 14.60 ✗ | -20.72 | 1.000003 | 1.000563 | 2.122 | 0.385 | 4.072 | 6.92 | -4.61 |
| tt_cold_1v9 | 14.75 ✗ | -20.70 | 1.000003 | 1.000555 | 2.109 | 0.411 | 4.291 | 8.15 | -3.85 |
| tt_hot_1v7 | 13.71 ✗ | -19.22 | 1.000003 | 1.000594 | 2.217 | 0.497 | 6.254 | 10.6 | -2.64 |
| tt_hot_1v9 | 14.00 ✗ | -19.81 | 1.000003 | 1.000580 | 2.192 | 0.589 | 6.465 | 12.3 | -0.61 |
| ss_cold_1v7_rchigh | 13.70 ✗ | -21.92 | 1.000004 | 1.000595 | 2.131 | 0.335 | 3.261 | 5.54 | -6.05 |
| ss_cold_1v7_rclow | 14.69 ✗ | -18.64 | 1.000002 | 1.000552 | 2.157 | 0.437 | 6.237 | 10.6 | -2.90 |
| ss_cold_1v9_rchigh | 13.87 ✗ | -21.84 | 1.000004 | 1.000588 | 2.117 | 0.357 | 3.429 | 6.52 | -5.31 |
| ss_cold_1v9_rclow | 14.88 ✗ | -18.88 | 1.000002 | 1.000540 | 2.139 | 0.494 | 6.582 | 12.5 | -1.45 |
| ss_hot_1v7_rchigh | 12.88 ✗ | -19.05 | 1.000004 | 1.000616 | 2.227 | 0.476 | 5.098 | 8.67 | -2.80 |
| ss_hot_1v7_rclow | 12.43 ✗ | -15.10 | 1.000003 | 1.000642 | 2.369 | 0.449 | 9.278 | 15.8 | -5.33 |
| ss_hot_1v9_rchigh | 13.14 ✗ | -19.52 | 1.000004 | 1.000606 | 2.204 | 0.547 | 5.257 | 9.99 | -1.21 |
| ss_hot_1v9_rclow | 13.10 ✗ | -15.87 | 1.000003 | 1.000617 | 2.315 | 0.563 | 11.78 | 22.4 | -2.72 |
| ff_cold_1v7_rchigh | 14.35 ✗ | -19.97 | 1.000004 | 1.000566 | 2.077 | 0.371 | 3.110 | 5.29 | -5.61 |
| ff_cold_1v7_rclow | 15.27 | -20.36 | 1.000002 | 1.000523 | 2.114 | 0.472 | 5.516 | 9.38 | -2.79 |
| ff_cold_1v9_rchigh | 14.52 ✗ | -19.80 | 1.000004 | 1.000558 | 2.063 | 0.394 | 3.278 | 6.23 | -4.83 |
| ff_cold_1v9_rclow | 15.43 | -20.33 | 1.000002 | 1.000515 | 2.103 | 0.511 | 5.868 | 11.1 | -1.97 |
| ff_hot_1v7_rchigh | 13.67 ✗ | -20.42 | 1.000004 | 1.000583 | 2.115 | 0.488 | 4.350 | 7.39 | -4.28 |
| ff_hot_1v7_rclow | 14.06 ✗ | -18.80 | 1.000003 | 1.000575 | 2.214 | 0.520 | 8.437 | 14.3 | -3.31 |
| ff_hot_1v9_rchigh | 13.86 ✗ | -20.37 | 1.000004 | 1.000575 | 2.104 | 0.527 | 4.540 | 8.63 | -3.58 |
| ff_hot_1v9_rclow | 14.43 ✗ | -19.49 | 1.000003 | 1.000555 | 2.182 | 0.641 | 9.012 | 17.1 | -0.20 |
| sf_cold_1v7 | 14.57 ✗ | -20.68 | 1.000003 | 1.000565 | 2.132 | 0.372 | 3.975 | 6.76 | -5.02 |
| sf_cold_1v9 | 14.73 ✗ | -20.68 | 1.000003 | 1.000557 | 2.118 | 0.398 | 4.204 | 7.99 | -4.22 |
| sf_hot_1v7 | 13.83 ✗ | -19.31 | 1.000003 | 1.000588 | 2.214 | 0.515 | 6.028 | 10.2 | -2.22 |
| sf_hot_1v9 | 14.05 ✗ | -19.74 | 1.000003 | 1.000577 | 2.195 | 0.586 | 6.254 | 11.9 | -0.76 |
| fs_cold_1v7 | 14.61 ✗ | -20.75 | 1.000003 | 1.000562 | 2.113 | 0.395 | 4.167 | 7.08 | -4.28 |
| fs_cold_1v9 | 14.77 ✗ | -20.71 | 1.000003 | 1.000554 | 2.101 | 0.424 | 4.380 | 8.32 | -3.53 |
| fs_hot_1v7 | 13.52 ✗ | -18.94 | 1.000003 | 1.000603 | 2.229 | 0.472 | 6.516 | 11.1 | -3.46 |
| fs_hot_1v9 | 13.92 ✗ | -19.75 | 1.000003 | 1.000584 | 2.193 | 0.581 | 6.799 | 12.9 | -0.65 |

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

- S21 (dB) misses at least 15 (row s21_hg) at 26 of 28 crossings, worst 12.43 at ss_hot_1v7_rclow and nearest 14.88 at ss_cold_1v9_rclow.

## Missed aims

Every figure of normal mode meets its design aim.

## Failed runs

None.
