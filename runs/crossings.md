Written by scripts/crossings.py (`make crossings`). Do not edit by hand.

# Crossings

The sparam, powerup and tone2 benches were run at each of 28 crossings of the ranges, in normal mode (hg 0) and in high gain (hg 1), on revision 3ba0ada of the project, copied at the start of the record (files fingerprint b319d7461900). Every process (tt, ss, ff, sf, fs) is run at -40 and 105 C and at 1.7 and 1.9 V. The resistors and capacitors are set high and low against ff and ss, and nominal against the others. Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml.

In high gain the fourth Rb arm RH raises the bias current and the de-Q resistor Rdeq is switched off the tank. Each run sets hg to 0 and then to 1 through the parameter hg of benches/package.spice, with en at 1. The I_DD and power columns of the high-gain table are the supply current and power in high gain.

The runs use the scratch configuration build/records/crossings/crossings.toml, which scripts/crossings.py writes with the library and benches of signoff/partrack_lna.toml and which CI never reads. The figures are those that each run logged, without mismatch samples.

A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V with high resistors and capacitors. Each mode is judged by its own rows, normal mode by the rows that name no mode and high gain by the rows at hg 1. ✗ marks a figure that misses a row of its mode, and ○ one of normal mode that meets its rows but misses the design aim. A run that failed reads failed.

## Normal mode

| Crossing | S21 (dB) | S11 (dB) | S22 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 14.57 | -20.35 | -16.08 | 1.000001 | 1.000602 | 2.175 | 0.488 | 4.361 | 7.41 | -5.43 |
| tt_cold_1v9 | 14.71 | -20.43 | -15.95 | 1.000001 | 1.000595 | 2.164 | 0.522 | 4.571 | 8.68 | -5.06 |
| tt_hot_1v7 | 14.17 | -18.85 | -16.54 | 1.000001 | 1.000622 | 2.236 | 0.589 | 6.142 | 10.4 | -3.52 |
| tt_hot_1v9 | 14.35 | -19.21 | -16.53 | 1.000001 | 1.000614 | 2.219 | 0.696 | 6.344 | 12.1 | -2.96 |
| ss_cold_1v7_rchigh | 13.95 | -19.90 | -13.90 | 1.000002 | 1.000634 | 2.197 | 0.439 | 3.521 | 5.99 | -6.20 |
| ss_cold_1v7_rclow | 14.58 | -18.01 | -9.95 | 1.000001 | 1.000587 | 2.199 | 0.518 | 6.029 | 10.2 | -3.70 |
| ss_cold_1v9_rchigh | 14.10 | -20.07 | -13.97 | 1.000002 | 1.000628 | 2.185 | 0.468 | 3.686 | 7.00 | -5.82 |
| ss_cold_1v9_rclow | 14.70 | -18.17 | -9.90 | 1.000001 | 1.000579 | 2.186 | 0.583 | 6.313 | 12.0 | -3.08 |
| ss_hot_1v7_rchigh | 13.53 | -18.07 | -14.26 | 1.000002 | 1.000652 | 2.264 | 0.567 | 5.059 | 8.60 | -3.89 |
| ss_hot_1v7_rclow | 13.69 | -15.73 | -9.68 | 1.000001 | 1.000631 | 2.319 | 0.539 | 10.04 | 17.1 | -2.11 |
| ss_hot_1v9_rchigh | 13.70 | -18.36 | -14.33 | 1.000002 | 1.000645 | 2.249 | 0.659 | 5.216 | 9.91 | -3.37 |
| ss_hot_1v9_rclow | 14.00 | -16.21 | -9.75 | 1.000001 | 1.000614 | 2.291 | 0.682 | 10.34 | 19.7 | 0.38 |
| ff_cold_1v7_rchigh | 14.48 | -21.89 | -13.70 | 1.000002 | 1.000607 | 2.152 | 0.482 | 3.541 | 6.02 | -6.44 |
| ff_cold_1v7_rclow | 14.99 | -19.54 | -10.09 | 1.000001 | 1.000561 | 2.159 | 0.566 | 5.776 | 9.82 | -4.95 |
| ff_cold_1v9_rchigh | 14.67 | -21.89 | -13.80 | 1.000002 | 1.000599 | 2.140 | 0.512 | 3.718 | 7.06 | -6.12 |
| ff_cold_1v9_rclow | 15.14 | -19.48 | -10.03 | 1.000001 | 1.000553 | 2.148 | 0.614 | 6.094 | 11.6 | -4.48 |
| ff_hot_1v7_rchigh | 14.16 | -21.57 | -13.39 | 1.000002 | 1.000622 | 2.157 | 0.613 | 4.828 | 8.21 | -5.21 |
| ff_hot_1v7_rclow | 14.47 | -19.24 | -10.30 | 1.000001 | 1.000589 | 2.207 | 0.615 | 8.134 | 13.8 | -3.27 |
| ff_hot_1v9_rchigh | 14.35 | -21.55 | -13.52 | 1.000002 | 1.000613 | 2.146 | 0.680 | 5.028 | 9.55 | -4.89 |
| ff_hot_1v9_rclow | 14.68 | -19.64 | -10.33 | 1.000001 | 1.000577 | 2.188 | 0.744 | 8.480 | 16.1 | -2.50 |
| sf_cold_1v7 | 14.56 | -20.05 | -15.55 | 1.000001 | 1.000603 | 2.188 | 0.475 | 4.264 | 7.25 | -5.62 |
| sf_cold_1v9 | 14.71 | -20.16 | -15.44 | 1.000001 | 1.000596 | 2.176 | 0.508 | 4.486 | 8.52 | -5.24 |
| sf_hot_1v7 | 14.24 | -18.72 | -15.79 | 1.000001 | 1.000620 | 2.242 | 0.611 | 5.991 | 10.2 | -3.65 |
| sf_hot_1v9 | 14.39 | -19.01 | -15.80 | 1.000001 | 1.000612 | 2.228 | 0.699 | 6.209 | 11.8 | -3.17 |
| fs_cold_1v7 | 14.56 | -20.60 | -16.14 | 1.000001 | 1.000601 | 2.164 | 0.496 | 4.455 | 7.57 | -5.26 |
| fs_cold_1v9 | 14.70 | -20.67 | -16.20 | 1.000001 | 1.000594 | 2.153 | 0.536 | 4.654 | 8.84 | -4.90 |
| fs_hot_1v7 | 14.10 | -18.87 | -16.99 | 1.000001 | 1.000625 | 2.233 | 0.561 | 6.377 | 10.8 | -3.38 |
| fs_hot_1v9 | 14.30 | -19.31 | -17.01 | 1.000001 | 1.000615 | 2.214 | 0.682 | 6.566 | 12.5 | -2.65 |

## High gain

| Crossing | S21 (dB) | S11 (dB) | S22 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 16.54 | -18.28 | -15.60 | 1.000001 | 1.000573 | 2.049 | 0.589 | 6.049 | 10.3 | -3.10 |
| tt_cold_1v9 | 16.70 | -18.03 | -15.61 | 1.000001 | 1.000564 | 2.032 | 0.682 | 6.343 | 12.1 | -2.60 |
| tt_hot_1v7 | 15.72 | -20.36 | -16.60 | 1.000001 | 1.000610 | 2.153 | 0.596 | 9.156 | 15.6 | -2.84 |
| tt_hot_1v9 | 15.96 | -19.78 | -16.44 | 1.000001 | 1.000597 | 2.127 | 0.743 | 9.417 | 17.9 | -2.05 |
| ss_cold_1v7_rchigh | 15.67 | -20.63 | -10.66 | 1.000002 | 1.000603 | 2.068 | 0.547 | 4.822 | 8.20 | -3.99 |
| ss_cold_1v7_rclow | 16.69 | -19.56 | -12.86 | 1.000001 | 1.000567 | 2.114 | 0.546 | 9.104 | 15.5 | -1.92 |
| ss_cold_1v9_rchigh | 15.83 | -20.21 | -10.68 | 1.000002 | 1.000596 | 2.052 | 0.615 | 5.052 | 9.60 | -3.50 |
| ss_cold_1v9_rclow | 16.89 | -19.15 | -12.97 | 1.000001 | 1.000554 | 2.091 | 0.687 | 9.502 | 18.1 | -0.75 |
| ss_hot_1v7_rchigh | 14.88 ✗ | -20.61 | -11.07 | 1.000002 | 1.000635 | 2.174 | 0.581 | 7.414 | 12.6 | -2.20 |
| ss_hot_1v7_rclow | 14.84 ✗ | -16.32 | -11.53 | 1.000001 | 1.000649 | 2.310 | 0.509 | 14.38 | 24.4 | -5.16 |
| ss_hot_1v9_rchigh | 15.11 | -21.31 | -11.03 | 1.000002 | 1.000624 | 2.149 | 0.725 | 7.598 | 14.4 | -1.40 |
| ss_hot_1v9_rclow | 15.31 | -17.18 | -11.78 | 1.000001 | 1.000629 | 2.265 | 0.634 | 17.82 | 33.9 | -3.00 |
| ff_cold_1v7_rchigh | 16.17 | -18.15 | -10.48 | 1.000002 | 1.000576 | 2.005 | 0.604 | 4.751 | 8.08 | -5.14 |
| ff_cold_1v7_rclow | 17.10 | -16.68 | -14.01 | 1.000001 | 1.000541 | 2.058 | 0.644 | 8.248 | 14.0 | -3.82 |
| ff_cold_1v9_rchigh | 16.38 | -18.01 | -10.53 | 1.000002 | 1.000567 | 1.991 | 0.657 | 5.008 | 9.51 | -4.75 |
| ff_cold_1v9_rclow | 17.29 | -16.51 | -14.10 | 1.000001 | 1.000530 | 2.039 | 0.771 | 8.735 | 16.6 | -3.46 |
| ff_hot_1v7_rchigh | 15.51 | -18.56 | -10.51 | 1.000002 | 1.000599 | 2.042 | 0.654 | 6.512 | 11.1 | -4.52 |
| ff_hot_1v7_rclow | 15.99 | -16.95 | -13.58 | 1.000001 | 1.000591 | 2.153 | 0.603 | 12.50 | 21.2 | -4.57 |
| ff_hot_1v9_rchigh | 15.73 | -18.12 | -10.48 | 1.000002 | 1.000588 | 2.020 | 0.787 | 6.808 | 12.9 | -4.23 |
| ff_hot_1v9_rclow | 16.27 | -16.59 | -13.85 | 1.000001 | 1.000575 | 2.124 | 0.756 | 13.22 | 25.1 | -3.35 |
| sf_cold_1v7 | 16.54 | -18.26 | -16.71 | 1.000001 | 1.000573 | 2.060 | 0.602 | 5.895 | 10.0 | -3.24 |
| sf_cold_1v9 | 16.70 | -18.08 | -16.71 | 1.000001 | 1.000565 | 2.045 | 0.673 | 6.215 | 11.8 | -2.76 |
| sf_hot_1v7 | 15.82 | -19.99 | -17.92 | 1.000001 | 1.000605 | 2.154 | 0.631 | 8.820 | 15.0 | -2.44 |
| sf_hot_1v9 | 16.04 | -19.51 | -17.65 | 1.000001 | 1.000593 | 2.131 | 0.776 | 9.109 | 17.3 | -1.80 |
| fs_cold_1v7 | 16.51 | -18.35 | -14.74 | 1.000001 | 1.000574 | 2.041 | 0.565 | 6.196 | 10.5 | -3.04 |
| fs_cold_1v9 | 16.69 | -18.02 | -14.74 | 1.000001 | 1.000564 | 2.023 | 0.678 | 6.473 | 12.3 | -2.50 |
| fs_hot_1v7 | 15.58 | -20.77 | -15.87 | 1.000001 | 1.000617 | 2.158 | 0.558 | 9.561 | 16.3 | -3.44 |
| fs_hot_1v9 | 15.87 | -20.08 | -15.70 | 1.000001 | 1.000601 | 2.127 | 0.706 | 9.897 | 18.8 | -2.37 |

## Rows and aims

| Figure | Normal mode | High gain | Design aim, normal mode |
|---|---|---|---|
| S21 (dB) | at least 11 (row s21_guaranteed); at least 10 (row s21) | at least 15 (row s21_hg) | at least 11 |
| S11 (dB) | at most -8 (row s11) | at most -8 (row s11_hg) | at most -10 |
| S22 (dB) | at most -8 (row s22) | at most -8 (row s22_hg) |  |
| mu | at least 1 (row mu) | at least 1 (row mu_hg) |  |
| mu' | at least 1 (row mu_prime) | at least 1 (row mu_prime_hg) |  |
| Q_s | 2 to 2.5 (row qs) | none |  |
| V_DS of M1 (V) | none | none |  |
| I_DD (mA) | at least 1 (row startup) | none |  |
| Power (mW) | none | none |  |
| IIP3 (dBm) | at least -10 (row iip3) | at least -15 (row iip3_hg) | at least -7 |

The rows current_hg, power, power_hg, s21_guaranteed_mismatch hold at some corners only and are not judged at the crossings.

## Misses

### Normal mode

No figure misses a row of normal mode.

### High gain

- S21 (dB) misses at least 15 (row s21_hg) at 2 of 28 crossings: ss_hot_1v7_rclow (14.84), ss_hot_1v7_rchigh (14.88).

## Missed aims

Every figure of normal mode meets its design aim.

## Failed runs

None.
