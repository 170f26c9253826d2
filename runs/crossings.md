Written by scripts/crossings.py (`make crossings`). Do not edit by hand.

# Crossings

The sparam, powerup and tone2 benches were run once at each of 28 crossings of the ranges, on revision 6083520-dirty of the project, copied at the start of the record (files fingerprint 61f0ea0ac7c2). Every process (tt, ss, ff, sf, fs) is run at -40 and 105 C and at 1.7 and 1.9 V. The resistors and capacitors are set high and low against ff and ss, and nominal against the others. Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

The runs use the scratch configuration build/records/crossings/crossings.toml, which scripts/crossings.py writes with the library and benches of signoff/partrack_lna.toml and which CI never reads. The figures are those that each run logged, without mismatch samples.

A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V with high resistors and capacitors. ✗ marks a figure that misses a limit, and ○ one that meets its limit but misses the design aim. A run that failed reads failed.

| Crossing | S21 (dB) | S11 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 13.62 | -20.03 | 1.000002 | 1.000465 | 2.198 | 0.474 | 2.676 | 4.55 | -5.73 |
| tt_cold_1v9 | 13.78 | -20.07 | 1.000002 | 1.000457 | 2.184 | 0.506 | 2.810 | 5.34 | -5.38 |
| tt_hot_1v7 | 13.19 | -18.89 | 1.000002 | 1.000483 | 2.259 | 0.585 | 3.715 | 6.32 | -4.52 |
| tt_hot_1v9 | 13.38 | -19.13 | 1.000002 | 1.000475 | 2.242 | 0.679 | 3.834 | 7.28 | -4.12 |
| ss_cold_1v7_rchigh | 13.06 | -20.74 | 1.000003 | 1.000503 | 2.226 | 0.421 | 2.158 | 3.67 | -6.94 |
| ss_cold_1v7_rclow | 13.44 | -17.42 | 1.000002 | 1.000451 | 2.208 | 0.512 | 3.778 | 6.42 | -3.78 |
| ss_cold_1v9_rchigh | 13.22 | -20.92 | 1.000003 | 1.000497 | 2.211 | 0.447 | 2.261 | 4.30 | -6.52 |
| ss_cold_1v9_rclow | 13.59 | -17.48 | 1.000002 | 1.000444 | 2.194 | 0.570 | 3.945 | 7.50 | -3.16 |
| ss_hot_1v7_rchigh | 12.83 | -19.56 | 1.000003 | 1.000509 | 2.264 | 0.544 | 2.875 | 4.89 | -5.76 |
| ss_hot_1v7_rclow | 12.79 | -16.24 | 1.000002 | 1.000481 | 2.300 | 0.544 | 5.413 | 9.20 | -2.27 |
| ss_hot_1v9_rchigh | 13.00 | -19.80 | 1.000003 | 1.000504 | 2.250 | 0.601 | 2.959 | 5.62 | -5.37 |
| ss_hot_1v9_rclow | 13.09 | -16.55 | 1.000002 | 1.000467 | 2.272 | 0.676 | 5.460 | 10.4 | -1.01 |
| ff_cold_1v7_rchigh | 13.26 | -20.71 | 1.000003 | 1.000494 | 2.226 | 0.488 | 2.326 | 3.96 | -5.57 |
| ff_cold_1v7_rclow | 13.50 | -17.28 | 1.000002 | 1.000452 | 2.213 | 0.566 | 3.715 | 6.31 | -3.31 |
| ff_cold_1v9_rchigh | 13.51 | -20.91 | 1.000003 | 1.000485 | 2.204 | 0.518 | 2.459 | 4.67 | -5.33 |
| ff_cold_1v9_rclow | 13.72 | -17.26 | 1.000002 | 1.000441 | 2.190 | 0.612 | 3.932 | 7.47 | -2.92 |
| ff_hot_1v7_rchigh | 12.58 | -20.08 | 1.000003 | 1.000511 | 2.285 | 0.642 | 3.565 | 6.06 | -3.19 |
| ff_hot_1v7_rclow | 12.36 | -16.51 | 1.000002 | 1.000495 | 2.335 | 0.619 | 6.318 | 10.7 | 1.27 |
| ff_hot_1v9_rchigh | 12.88 | -20.59 | 1.000003 | 1.000500 | 2.257 | 0.743 | 3.713 | 7.05 | -3.07 |
| ff_hot_1v9_rclow | 12.69 | -16.82 | 1.000002 | 1.000482 | 2.305 | 0.763 | 6.562 | 12.5 | 2.66 |
| sf_cold_1v7 | 13.57 | -19.87 | 1.000002 | 1.000461 | 2.210 | 0.467 | 2.654 | 4.51 | -5.70 |
| sf_cold_1v9 | 13.75 | -19.95 | 1.000002 | 1.000453 | 2.195 | 0.499 | 2.798 | 5.32 | -5.33 |
| sf_hot_1v7 | 13.22 | -18.81 | 1.000002 | 1.000476 | 2.265 | 0.604 | 3.642 | 6.19 | -4.57 |
| sf_hot_1v9 | 13.38 | -19.00 | 1.000002 | 1.000469 | 2.250 | 0.679 | 3.773 | 7.17 | -4.21 |
| fs_cold_1v7 | 13.65 | -20.14 | 1.000002 | 1.000468 | 2.188 | 0.479 | 2.701 | 4.59 | -5.75 |
| fs_cold_1v9 | 13.80 | -20.16 | 1.000002 | 1.000461 | 2.174 | 0.514 | 2.825 | 5.37 | -5.42 |
| fs_hot_1v7 | 13.15 | -18.90 | 1.000002 | 1.000488 | 2.257 | 0.560 | 3.842 | 6.53 | -4.40 |
| fs_hot_1v9 | 13.37 | -19.19 | 1.000002 | 1.000479 | 2.237 | 0.671 | 3.949 | 7.50 | -3.92 |

## Limits and aims

| Figure | Limit | Design aim |
|---|---|---|
| S21 (dB) | at least 10 (row s21) | at least 11 |
| S11 (dB) | at most -8 (row s11) | at most -10 |
| mu | at least 1 (row mu) |  |
| mu' | at least 1 (row mu_prime) |  |
| Q_s | 2 to 2.5 (row qs) |  |
| V_DS of M1 (V) | none at these crossings |  |
| I_DD (mA) | at least 1 (row startup) |  |
| Power (mW) | none at these crossings |  |
| IIP3 (dBm) | at least -10 (row iip3) | at least -7 |

## Misses

No figure misses a limit.

## Missed aims

Every figure meets its design aim.

## Failed runs

None.
