Written by scripts/crossings.py (`make crossings`). Do not edit by hand.

# Crossings

The sparam, powerup and tone2 benches were run once at each of 28 crossings of the ranges, on revision 0704a23-dirty of the project, copied at the start of the record (files fingerprint a2c2cd7b8b84). Every process (tt, ss, ff, sf, fs) is run at -40 and 105 C and at 1.7 and 1.9 V. The resistors and capacitors are set high and low against ff and ss, and nominal against the others. Netlists, as signoff reports them: Schematic of lna_core, lna_load.

The runs use the scratch configuration build/records/crossings/crossings.toml, which scripts/crossings.py writes with the library and benches of signoff/partrack_lna.toml and which CI never reads. The figures are those that each run logged, without mismatch samples.

A name such as ff_cold_1v7_rchigh stands for ff transistors at the cold end and 1.7 V with high resistors and capacitors. ✗ marks a figure that misses a limit, and ○ one that meets its limit but misses the design aim. A run that failed reads failed.

| Crossing | S21 (dB) | S11 (dB) | mu | mu' | Q_s | V_DS of M1 (V) | I_DD (mA) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 13.54 | -13.94 | 1.000002 | 1.000349 | 2.233 | 0.490 | 2.778 | 4.72 | -5.38 |
| tt_cold_1v9 | 13.68 | -13.70 | 1.000002 | 1.000343 | 2.216 | 0.524 | 2.919 | 5.55 | -4.99 |
| tt_hot_1v7 | 13.12 | -14.61 | 1.000002 | 1.000366 | 2.308 | 0.588 | 3.870 | 6.58 | -4.07 |
| tt_hot_1v9 | 13.30 | -14.33 | 1.000002 | 1.000358 | 2.286 | 0.693 | 3.990 | 7.58 | -3.56 |
| ss_cold_1v7_rchigh | 13.26 | -14.18 | 1.000003 | 1.000377 | 2.295 | 0.446 | 2.332 | 3.96 | -6.54 |
| ss_cold_1v7_rclow | 13.27 | -12.75 | 1.000002 | 1.000340 | 2.197 | 0.528 | 4.168 | 7.09 | -2.63 |
| ss_cold_1v9_rchigh | 13.41 | -14.03 | 1.000003 | 1.000373 | 2.279 | 0.475 | 2.441 | 4.64 | -6.09 |
| ss_cold_1v9_rclow | 13.41 | -12.53 | 1.000002 | 1.000331 | 2.176 | 0.610 | 4.336 | 8.24 | -1.84 |
| ss_hot_1v7_rchigh | 13.00 | -14.81 | 1.000003 | 1.000386 | 2.348 | 0.555 | 3.071 | 5.22 | -5.48 |
| ss_hot_1v7_rclow | 12.52 | -13.74 | 1.000002 | 1.000375 | 2.326 | 0.540 | 6.050 | 10.3 | -1.87 |
| ss_hot_1v9_rchigh | 13.16 | -14.60 | 1.000003 | 1.000381 | 2.329 | 0.628 | 3.156 | 6.00 | -5.01 |
| ss_hot_1v9_rclow | 12.84 | -13.30 | 1.000002 | 1.000359 | 2.281 | 0.679 | 6.080 | 11.6 | 0.33 |
| ff_cold_1v7_rchigh | 13.24 | -14.62 | 1.000003 | 1.000379 | 2.328 | 0.490 | 2.302 | 3.91 | -5.81 |
| ff_cold_1v7_rclow | 13.22 | -13.39 | 1.000002 | 1.000343 | 2.231 | 0.575 | 3.763 | 6.40 | -2.75 |
| ff_cold_1v9_rchigh | 13.47 | -14.42 | 1.000003 | 1.000371 | 2.302 | 0.522 | 2.437 | 4.63 | -5.52 |
| ff_cold_1v9_rclow | 13.43 | -13.00 | 1.000002 | 1.000334 | 2.204 | 0.626 | 3.987 | 7.57 | -2.31 |
| ff_hot_1v7_rchigh | 12.63 | -15.01 | 1.000003 | 1.000391 | 2.391 | 0.642 | 3.588 | 6.10 | -3.19 |
| ff_hot_1v7_rclow | 12.14 | -15.52 | 1.000002 | 1.000383 | 2.380 | 0.613 | 6.603 | 11.2 | 1.41 |
| ff_hot_1v9_rchigh | 12.92 | -14.73 | 1.000003 | 1.000382 | 2.358 | 0.748 | 3.736 | 7.10 | -3.04 |
| ff_hot_1v9_rclow | 12.44 | -15.00 | 1.000002 | 1.000372 | 2.343 | 0.759 | 6.883 | 13.1 | 3.97 |
| sf_cold_1v7 | 13.31 | -14.29 | 1.000002 | 1.000351 | 2.269 | 0.461 | 2.556 | 4.34 | -5.88 |
| sf_cold_1v9 | 13.48 | -14.11 | 1.000002 | 1.000344 | 2.250 | 0.493 | 2.703 | 5.14 | -5.45 |
| sf_hot_1v7 | 13.05 | -14.79 | 1.000002 | 1.000361 | 2.322 | 0.602 | 3.579 | 6.08 | -4.54 |
| sf_hot_1v9 | 13.20 | -14.54 | 1.000002 | 1.000354 | 2.303 | 0.678 | 3.711 | 7.05 | -4.11 |
| fs_cold_1v7 | 13.72 | -13.60 | 1.000002 | 1.000348 | 2.203 | 0.511 | 3.012 | 5.12 | -4.89 |
| fs_cold_1v9 | 13.85 | -13.37 | 1.000002 | 1.000343 | 2.187 | 0.555 | 3.146 | 5.98 | -4.50 |
| fs_hot_1v7 | 13.15 | -14.50 | 1.000002 | 1.000372 | 2.300 | 0.564 | 4.233 | 7.20 | -3.58 |
| fs_hot_1v9 | 13.36 | -14.17 | 1.000002 | 1.000363 | 2.273 | 0.688 | 4.341 | 8.25 | -2.90 |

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
