Written by scripts/crossings.py (`make crossings`). Do not edit by hand.

# Crossings

The sparam, powerup and tone2 benches were run once at each of 28 crossings of the ranges, on revision 5de51c7-dirty of the project, copied at the start of the record (files fingerprint 4e0321ac8dd9). Every process (tt, ss, ff, sf, fs) is run at -40 and 105 C and at 1.7 and 1.9 V. The resistors and capacitors are set high and low against ff and ss, and nominal against the others. Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

The runs use the scratch configuration build/records/crossings/crossings.toml, which scripts/crossings.py writes with the library and benches of signoff/partrack_lna.toml and which CI never reads. The figures are those that each run logged, without mismatch samples.

A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V with high resistors and capacitors. ✗ marks a figure that misses a limit, and ○ one that meets its limit but misses the design aim. A run that failed reads failed.

| Crossing | S21 (dB) | S11 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 13.49 | -20.23 | 1.000003 | 1.000473 | 2.192 | 0.474 | 2.676 | 4.55 | -5.85 |
| tt_cold_1v9 | 13.65 | -20.27 | 1.000003 | 1.000465 | 2.177 | 0.506 | 2.810 | 5.34 | -5.49 |
| tt_hot_1v7 | 13.05 | -19.10 | 1.000003 | 1.000492 | 2.252 | 0.585 | 3.715 | 6.32 | -4.57 |
| tt_hot_1v9 | 13.24 | -19.35 | 1.000003 | 1.000484 | 2.235 | 0.679 | 3.834 | 7.28 | -4.17 |
| ss_cold_1v7_rchigh | 12.82 | -20.90 | 1.000004 | 1.000513 | 2.218 | 0.421 | 2.158 | 3.67 | -7.01 ○ |
| ss_cold_1v7_rclow | 13.38 | -17.52 | 1.000002 | 1.000459 | 2.205 | 0.512 | 3.778 | 6.42 | -3.85 |
| ss_cold_1v9_rchigh | 12.99 | -21.07 | 1.000004 | 1.000506 | 2.204 | 0.447 | 2.261 | 4.30 | -6.60 |
| ss_cold_1v9_rclow | 13.52 | -17.59 | 1.000002 | 1.000451 | 2.190 | 0.570 | 3.945 | 7.50 | -3.23 |
| ss_hot_1v7_rchigh | 12.56 | -19.73 | 1.000004 | 1.000520 | 2.255 | 0.544 | 2.875 | 4.89 | -5.86 |
| ss_hot_1v7_rclow | 12.72 | -16.34 | 1.000002 | 1.000490 | 2.297 | 0.544 | 5.413 | 9.20 | -2.34 |
| ss_hot_1v9_rchigh | 12.73 | -19.97 | 1.000004 | 1.000515 | 2.241 | 0.601 | 2.959 | 5.62 | -5.47 |
| ss_hot_1v9_rclow | 13.01 | -16.66 | 1.000002 | 1.000476 | 2.269 | 0.676 | 5.460 | 10.4 | -1.05 |
| ff_cold_1v7_rchigh | 13.03 | -20.92 | 1.000004 | 1.000504 | 2.218 | 0.488 | 2.326 | 3.96 | -5.76 |
| ff_cold_1v7_rclow | 13.43 | -17.39 | 1.000002 | 1.000460 | 2.209 | 0.566 | 3.715 | 6.31 | -3.45 |
| ff_cold_1v9_rchigh | 13.27 | -21.11 | 1.000004 | 1.000495 | 2.196 | 0.518 | 2.459 | 4.67 | -5.50 |
| ff_cold_1v9_rclow | 13.66 | -17.37 | 1.000002 | 1.000449 | 2.187 | 0.612 | 3.932 | 7.47 | -3.06 |
| ff_hot_1v7_rchigh | 12.31 | -20.35 | 1.000004 | 1.000522 | 2.276 | 0.642 | 3.565 | 6.06 | -3.29 |
| ff_hot_1v7_rclow | 12.29 | -16.62 | 1.000002 | 1.000504 | 2.331 | 0.619 | 6.318 | 10.7 | 1.24 |
| ff_hot_1v9_rchigh | 12.62 | -20.86 | 1.000004 | 1.000512 | 2.248 | 0.743 | 3.713 | 7.05 | -3.16 |
| ff_hot_1v9_rclow | 12.61 | -16.94 | 1.000002 | 1.000491 | 2.301 | 0.763 | 6.562 | 12.5 | 2.69 |
| sf_cold_1v7 | 13.45 | -20.08 | 1.000003 | 1.000470 | 2.204 | 0.467 | 2.654 | 4.51 | -5.82 |
| sf_cold_1v9 | 13.62 | -20.15 | 1.000003 | 1.000462 | 2.188 | 0.499 | 2.798 | 5.32 | -5.43 |
| sf_hot_1v7 | 13.08 | -19.02 | 1.000003 | 1.000486 | 2.258 | 0.604 | 3.642 | 6.19 | -4.65 |
| sf_hot_1v9 | 13.24 | -19.22 | 1.000003 | 1.000479 | 2.243 | 0.679 | 3.773 | 7.17 | -4.28 |
| fs_cold_1v7 | 13.52 | -20.33 | 1.000003 | 1.000477 | 2.181 | 0.479 | 2.701 | 4.59 | -5.87 |
| fs_cold_1v9 | 13.67 | -20.35 | 1.000003 | 1.000469 | 2.168 | 0.514 | 2.825 | 5.37 | -5.53 |
| fs_hot_1v7 | 13.01 | -19.10 | 1.000003 | 1.000498 | 2.250 | 0.560 | 3.842 | 6.53 | -4.44 |
| fs_hot_1v9 | 13.22 | -19.40 | 1.000003 | 1.000489 | 2.230 | 0.671 | 3.949 | 7.50 | -3.95 |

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

- IIP3 (dBm) misses at least -7 at 1 of 28 crossings: ss_cold_1v7_rchigh (-7.01).

## Failed runs

None.
