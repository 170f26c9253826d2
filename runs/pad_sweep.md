Written by scripts/record_tables.py (`make pad-sweep`) from the values that signoff sim wrote. Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench with the input pad and its ESD (pad_in, 100 fF estimated) 30% lighter and heavier, and L_g (lg, 14.5 nH in the design) from 13 to 17 nH, at the five corners in normal mode.

The runs were made on revision 1545d50 by `make pad-sweep`, which ran:

    signoff sim runs/records.toml sparam --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at pad_in=70f,100f,130f --at lg=13n,13.5n,14n,14.5n,15n,15.5n,16n,16.5n,17n --at hg=0 --samples 0 -j 3 --out build/records/pad-sweep/sparam

Not run: high gain, mismatch samples.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 25 | 1.8 | nominal |
| ss_cold | ss | -40 | 1.7 | high |
| ff_hot | ff | 105 | 1.9 | low |
| ff_cold | ff | -40 | 1.7 | low |
| ff_hot_rchigh | ff | 105 | 1.7 | high |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## Normal mode

| Point | s11_db | s21_db | qs | mu_min |
|---|---|---|---|---|
| tt lg=13n pad_in=70f | -5.61 ✗ | 14.42 | 2.181205 | 1.000001 |
| tt lg=13n pad_in=100f | -9.74 | 14.42 | 2.179358 | 1.000001 |
| tt lg=13n pad_in=130f | -17.44 | 14.00 | 2.074538 | 1.000001 |
| tt lg=13.5n pad_in=70f | -6.58 ✗ | 14.63 | 2.234545 | 1.000001 |
| tt lg=13.5n pad_in=100f | -11.93 | 14.49 | 2.197937 | 1.000001 |
| tt lg=13.5n pad_in=130f | -17.17 | 13.92 | 2.055579 | 1.000001 |
| tt lg=14n pad_in=70f | -7.77 ✗ | 14.80 | 2.279402 | 1.000001 |
| tt lg=14n pad_in=100f | -15.00 | 14.51 | 2.202948 | 1.000001 |
| tt lg=14n pad_in=130f | -13.53 | 13.79 | 2.023947 | 1.000001 |
| tt lg=14.5n pad_in=70f | -9.27 | 14.93 | 2.313894 | 1.000001 |
| tt lg=14.5n pad_in=100f | -19.82 | 14.48 | 2.194113 | 1.000001 |
| tt lg=14.5n pad_in=130f | -11.04 | 13.60 | 1.981368 ✗ | 1.000001 |
| tt lg=15n pad_in=70f | -11.22 | 15.01 | 2.336428 | 1.000001 |
| tt lg=15n pad_in=100f | -16.46 | 14.39 | 2.171921 | 1.000001 |
| tt lg=15n pad_in=130f | -9.22 | 13.37 | 1.929948 ✗ | 1.000001 |
| tt lg=15.5n pad_in=70f | -13.88 | 15.05 | 2.345895 | 1.000001 |
| tt lg=15.5n pad_in=100f | -13.04 | 14.25 | 2.13756 | 1.000001 |
| tt lg=15.5n pad_in=130f | -7.83 ✗ | 13.11 | 1.87192 ✗ | 1.000001 |
| tt lg=16n pad_in=70f | -17.87 | 15.03 | 2.341812 | 1.000001 |
| tt lg=16n pad_in=100f | -10.72 | 14.07 | 2.092745 | 1.000001 |
| tt lg=16n pad_in=130f | -6.73 ✗ | 12.81 | 1.809427 ✗ | 1.000001 |
| tt lg=16.5n pad_in=70f | -17.72 | 14.97 | 2.324388 | 1.000001 |
| tt lg=16.5n pad_in=100f | -9.02 | 13.84 | 2.039501 | 1.000001 |
| tt lg=16.5n pad_in=130f | -5.85 ✗ | 12.50 | 1.744384 ✗ | 1.000001 |
| tt lg=17n pad_in=70f | -13.98 | 14.86 | 2.294497 | 1.000001 |
| tt lg=17n pad_in=100f | -7.70 ✗ | 13.59 | 1.979942 ✗ | 1.000001 |
| tt lg=17n pad_in=130f | -5.13 ✗ | 12.16 | 1.678391 ✗ | 1.000001 |
| ss_cold lg=13n pad_in=70f | -5.68 ✗ | 13.82 | 2.16628 | 1.000002 |
| ss_cold lg=13n pad_in=100f | -9.79 | 13.87 | 2.177104 | 1.000002 |
| ss_cold lg=13n pad_in=130f | -17.79 | 13.51 | 2.084372 | 1.000002 |
| ss_cold lg=13.5n pad_in=70f | -6.63 ✗ | 14.03 | 2.218553 | 1.000002 |
| ss_cold lg=13.5n pad_in=100f | -11.97 | 13.95 | 2.196779 | 1.000002 |
| ss_cold lg=13.5n pad_in=130f | -18.29 | 13.44 | 2.067075 | 1.000002 |
| ss_cold lg=14n pad_in=70f | -7.80 ✗ | 14.20 | 2.262968 | 1.000002 |
| ss_cold lg=14n pad_in=100f | -15.02 | 13.98 | 2.203452 | 1.000002 |
| ss_cold lg=14n pad_in=130f | -14.21 | 13.31 | 2.037212 | 1.000002 |
| ss_cold lg=14.5n pad_in=70f | -9.26 | 14.33 | 2.297772 | 1.000002 |
| ss_cold lg=14.5n pad_in=100f | -19.90 | 13.95 | 2.196764 | 1.000002 |
| ss_cold lg=14.5n pad_in=130f | -11.52 | 13.13 | 1.996386 ✗ | 1.000002 |
| ss_cold lg=15n pad_in=70f | -11.13 | 14.42 | 2.321454 | 1.000002 |
| ss_cold lg=15n pad_in=100f | -17.61 | 13.87 | 2.177073 | 1.000002 |
| ss_cold lg=15n pad_in=130f | -9.59 | 12.91 | 1.946597 ✗ | 1.000002 |
| ss_cold lg=15.5n pad_in=70f | -13.64 | 14.46 | 2.332911 | 1.000002 |
| ss_cold lg=15.5n pad_in=100f | -13.79 | 13.75 | 2.145406 | 1.000002 |
| ss_cold lg=15.5n pad_in=130f | -8.12 | 12.66 | 1.889998 ✗ | 1.000002 |
| ss_cold lg=16n pad_in=70f | -17.28 | 14.46 | 2.331591 | 1.000002 |
| ss_cold lg=16n pad_in=100f | -11.28 | 13.58 | 2.103309 | 1.000002 |
| ss_cold lg=16n pad_in=130f | -6.97 ✗ | 12.37 | 1.828687 ✗ | 1.000002 |
| ss_cold lg=16.5n pad_in=70f | -18.79 | 14.41 | 2.317558 | 1.000002 |
| ss_cold lg=16.5n pad_in=100f | -9.46 | 13.36 | 2.052659 | 1.000002 |
| ss_cold lg=16.5n pad_in=130f | -6.05 ✗ | 12.06 | 1.764559 ✗ | 1.000002 |
| ss_cold lg=17n pad_in=70f | -14.84 | 14.31 | 2.291487 | 1.000002 |
| ss_cold lg=17n pad_in=100f | -8.06 | 13.12 | 1.995457 ✗ | 1.000002 |
| ss_cold lg=17n pad_in=130f | -5.30 ✗ | 11.73 | 1.69922 ✗ | 1.000002 |
| ff_hot lg=13n pad_in=70f | -5.57 ✗ | 14.71 | 2.199393 | 1.000001 |
| ff_hot lg=13n pad_in=100f | -9.73 | 14.65 | 2.181066 | 1.000001 |
| ff_hot lg=13n pad_in=130f | -17.12 | 14.17 | 2.061252 | 1.000001 |
| ff_hot lg=13.5n pad_in=70f | -6.56 ✗ | 14.92 | 2.253653 | 1.000001 |
| ff_hot lg=13.5n pad_in=100f | -11.95 | 14.71 | 2.197834 | 1.000001 |
| ff_hot lg=13.5n pad_in=130f | -15.84 | 14.08 | 2.039965 | 1.000001 |
| ff_hot lg=14n pad_in=70f | -7.79 ✗ | 15.09 | 2.29854 | 1.000001 |
| ff_hot lg=14n pad_in=100f | -15.04 | 14.72 | 2.200322 | 1.000001 |
| ff_hot lg=14n pad_in=130f | -12.69 | 13.93 | 2.005923 | 1.000001 |
| ff_hot lg=14.5n pad_in=70f | -9.35 | 15.22 | 2.332017 | 1.000001 |
| ff_hot lg=14.5n pad_in=100f | -19.64 | 14.68 | 2.188385 | 1.000001 |
| ff_hot lg=14.5n pad_in=130f | -10.43 | 13.73 | 1.961016 ✗ | 1.000001 |
| ff_hot lg=15n pad_in=70f | -11.39 | 15.30 | 2.352418 | 1.000001 |
| ff_hot lg=15n pad_in=100f | -15.05 | 14.57 | 2.162711 | 1.000001 |
| ff_hot lg=15n pad_in=130f | -8.75 | 13.49 | 1.907483 ✗ | 1.000001 |
| ff_hot lg=15.5n pad_in=70f | -14.21 | 15.32 | 2.358665 | 1.000001 |
| ff_hot lg=15.5n pad_in=100f | -12.10 | 14.42 | 2.124718 | 1.000001 |
| ff_hot lg=15.5n pad_in=130f | -7.45 ✗ | 13.22 | 1.847652 ✗ | 1.000001 |
| ff_hot lg=16n pad_in=70f | -18.53 | 15.29 | 2.350417 | 1.000001 |
| ff_hot lg=16n pad_in=100f | -10.02 | 14.22 | 2.076344 | 1.000001 |
| ff_hot lg=16n pad_in=130f | -6.42 ✗ | 12.91 | 1.783717 ✗ | 1.000001 |
| ff_hot lg=16.5n pad_in=70f | -16.06 | 15.21 | 2.328123 | 1.000001 |
| ff_hot lg=16.5n pad_in=100f | -8.46 | 13.98 | 2.019798 | 1.000001 |
| ff_hot lg=16.5n pad_in=130f | -5.58 ✗ | 12.58 | 1.7176 ✗ | 1.000001 |
| ff_hot lg=17n pad_in=70f | -12.81 | 15.07 | 2.292954 | 1.000001 |
| ff_hot lg=17n pad_in=100f | -7.24 ✗ | 13.71 | 1.957327 ✗ | 1.000001 |
| ff_hot lg=17n pad_in=130f | -4.90 ✗ | 12.24 | 1.650883 ✗ | 1.000001 |
| ff_cold lg=13n pad_in=70f | -5.54 ✗ | 15.00 | 2.164539 | 1.000001 |
| ff_cold lg=13n pad_in=100f | -9.66 | 14.94 | 2.14712 | 1.000001 |
| ff_cold lg=13n pad_in=130f | -17.25 | 14.47 | 2.032508 | 1.000001 |
| ff_cold lg=13.5n pad_in=70f | -6.51 ✗ | 15.21 | 2.218072 | 1.000001 |
| ff_cold lg=13.5n pad_in=100f | -11.83 | 15.01 | 2.164906 | 1.000001 |
| ff_cold lg=13.5n pad_in=130f | -16.70 | 14.39 | 2.013573 | 1.000001 |
| ff_cold lg=14n pad_in=70f | -7.71 ✗ | 15.38 | 2.262766 | 1.000001 |
| ff_cold lg=14n pad_in=100f | -14.86 | 15.03 | 2.169041 | 1.000001 |
| ff_cold lg=14n pad_in=130f | -13.23 | 14.25 | 1.982189 ✗ | 1.000001 |
| ff_cold lg=14.5n pad_in=70f | -9.23 | 15.51 | 2.29666 | 1.000001 |
| ff_cold lg=14.5n pad_in=100f | -19.54 | 14.99 | 2.159291 | 1.000001 |
| ff_cold lg=14.5n pad_in=130f | -10.83 | 14.07 | 1.940074 ✗ | 1.000001 |
| ff_cold lg=15n pad_in=70f | -11.20 | 15.59 | 2.318121 | 1.000001 |
| ff_cold lg=15n pad_in=100f | -15.73 | 14.89 | 2.136205 | 1.000001 |
| ff_cold lg=15n pad_in=130f | -9.06 | 13.84 | 1.889315 ✗ | 1.000001 |
| ff_cold lg=15.5n pad_in=70f | -13.91 | 15.62 | 2.326047 | 1.000001 |
| ff_cold lg=15.5n pad_in=100f | -12.56 | 14.75 | 2.101037 | 1.000001 |
| ff_cold lg=15.5n pad_in=130f | -7.70 ✗ | 13.57 | 1.832117 ✗ | 1.000001 |
| ff_cold lg=16n pad_in=70f | -18.01 | 15.60 | 2.320017 | 1.000001 |
| ff_cold lg=16n pad_in=100f | -10.36 | 14.56 | 2.055561 | 1.000001 |
| ff_cold lg=16n pad_in=130f | -6.62 ✗ | 13.27 | 1.770593 ✗ | 1.000001 |
| ff_cold lg=16.5n pad_in=70f | -16.70 | 15.53 | 2.300352 | 1.000001 |
| ff_cold lg=16.5n pad_in=100f | -8.73 | 14.33 | 2.001847 | 1.000001 |
| ff_cold lg=16.5n pad_in=130f | -5.76 ✗ | 12.95 | 1.706622 ✗ | 1.000001 |
| ff_cold lg=17n pad_in=70f | -13.26 | 15.40 | 2.268068 | 1.000001 |
| ff_cold lg=17n pad_in=100f | -7.47 ✗ | 14.07 | 1.942035 ✗ | 1.000001 |
| ff_cold lg=17n pad_in=130f | -5.05 ✗ | 12.62 | 1.641773 ✗ | 1.000001 |
| ff_hot_rchigh lg=13n pad_in=70f | -6.10 ✗ | 14.15 | 2.156608 | 1.000002 |
| ff_hot_rchigh lg=13n pad_in=100f | -10.55 | 14.14 | 2.152174 | 1.000002 |
| ff_hot_rchigh lg=13n pad_in=130f | -19.47 | 13.72 | 2.049379 | 1.000002 |
| ff_hot_rchigh lg=13.5n pad_in=70f | -7.15 ✗ | 14.34 | 2.204577 | 1.000002 |
| ff_hot_rchigh lg=13.5n pad_in=100f | -13.00 | 14.20 | 2.166754 | 1.000002 |
| ff_hot_rchigh lg=13.5n pad_in=130f | -16.97 | 13.63 | 2.028471 | 1.000002 |
| ff_hot_rchigh lg=14n pad_in=70f | -8.44 | 14.49 | 2.243996 | 1.000002 |
| ff_hot_rchigh lg=14n pad_in=100f | -16.58 | 14.20 | 2.168363 | 1.000002 |
| ff_hot_rchigh lg=14n pad_in=130f | -13.37 | 13.49 | 1.995668 ✗ | 1.000002 |
| ff_hot_rchigh lg=14.5n pad_in=70f | -10.08 | 14.60 | 2.273234 | 1.000002 |
| ff_hot_rchigh lg=14.5n pad_in=100f | -21.57 | 14.16 | 2.156914 | 1.000002 |
| ff_hot_rchigh lg=14.5n pad_in=130f | -10.93 | 13.30 | 1.952681 ✗ | 1.000002 |
| ff_hot_rchigh lg=15n pad_in=70f | -12.22 | 14.67 | 2.290977 | 1.000002 |
| ff_hot_rchigh lg=15n pad_in=100f | -16.02 | 14.06 | 2.133015 | 1.000002 |
| ff_hot_rchigh lg=15n pad_in=130f | -9.15 | 13.07 | 1.901535 ✗ | 1.000002 |
| ff_hot_rchigh lg=15.5n pad_in=70f | -15.19 | 14.69 | 2.296385 | 1.000002 |
| ff_hot_rchigh lg=15.5n pad_in=100f | -12.80 | 13.91 | 2.097881 | 1.000002 |
| ff_hot_rchigh lg=15.5n pad_in=130f | -7.78 ✗ | 12.80 | 1.844338 ✗ | 1.000002 |
| ff_hot_rchigh lg=16n pad_in=70f | -19.77 | 14.66 | 2.289192 | 1.000002 |
| ff_hot_rchigh lg=16n pad_in=100f | -10.58 | 13.73 | 2.053172 | 1.000002 |
| ff_hot_rchigh lg=16n pad_in=130f | -6.71 ✗ | 12.51 | 1.783095 ✗ | 1.000002 |
| ff_hot_rchigh lg=16.5n pad_in=70f | -16.74 | 14.59 | 2.26975 | 1.000002 |
| ff_hot_rchigh lg=16.5n pad_in=100f | -8.94 | 13.50 | 2.000792 | 1.000002 |
| ff_hot_rchigh lg=16.5n pad_in=130f | -5.84 ✗ | 12.20 | 1.719583 ✗ | 1.000002 |
| ff_hot_rchigh lg=17n pad_in=70f | -13.51 | 14.47 | 2.238975 | 1.000002 |
| ff_hot_rchigh lg=17n pad_in=100f | -7.66 ✗ | 13.25 | 1.9427 ✗ | 1.000002 |
| ff_hot_rchigh lg=17n pad_in=130f | -5.13 ✗ | 11.87 | 1.655283 ✗ | 1.000002 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam.s11_db | -21.57 (ff_hot_rchigh lg=14.5n pad_in=100f) | -4.90 (ff_hot lg=17n pad_in=130f) | s11 at most -8 |
| sparam.s21_db | 11.73 (ss_cold lg=17n pad_in=130f) | 15.62 (ff_cold lg=15.5n pad_in=70f) | s21 at least 10; s21_guaranteed at least 11; s21_guaranteed_mismatch at least 11; s21_highest at most 40 (stretch); s21_mismatch at least 10 |
| sparam.qs | 1.641773 (ff_cold lg=17n pad_in=130f) | 2.358665 (ff_hot lg=15.5n pad_in=70f) | qs 2 to 2.5 |
| sparam.mu_min | 1.000001 (ff_cold lg=13n pad_in=70f) | 1.000002 (ff_hot_rchigh lg=13n pad_in=70f) | mu at least 1 |

## Misses

- sparam.s11_db -5.61 at tt lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.58 at tt lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.77 at tt lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.981368 at tt lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.929948 at tt lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.83 at tt lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.87192 at tt lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.73 at tt lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.809427 at tt lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.85 at tt lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.744384 at tt lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.70 at tt lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.979942 at tt lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.13 at tt lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.678391 at tt lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.68 at ss_cold lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.63 at ss_cold lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.80 at ss_cold lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.996386 at ss_cold lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.946597 at ss_cold lg=15n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.889998 at ss_cold lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.97 at ss_cold lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.828687 at ss_cold lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.05 at ss_cold lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.764559 at ss_cold lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.995457 at ss_cold lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.30 at ss_cold lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.69922 at ss_cold lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.57 at ff_hot lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.56 at ff_hot lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.79 at ff_hot lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.961016 at ff_hot lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.907483 at ff_hot lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.45 at ff_hot lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.847652 at ff_hot lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.42 at ff_hot lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.783717 at ff_hot lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.58 at ff_hot lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.7176 at ff_hot lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.24 at ff_hot lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.957327 at ff_hot lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -4.90 at ff_hot lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.650883 at ff_hot lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.54 at ff_cold lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.51 at ff_cold lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.71 at ff_cold lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.982189 at ff_cold lg=14n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.940074 at ff_cold lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.889315 at ff_cold lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.70 at ff_cold lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.832117 at ff_cold lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.62 at ff_cold lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.770593 at ff_cold lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.76 at ff_cold lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.706622 at ff_cold lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.47 at ff_cold lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.942035 at ff_cold lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.05 at ff_cold lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.641773 at ff_cold lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.10 at ff_hot_rchigh lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -7.15 at ff_hot_rchigh lg=13.5n pad_in=70f: s11 at most -8
- sparam.qs 1.995668 at ff_hot_rchigh lg=14n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.952681 at ff_hot_rchigh lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.901535 at ff_hot_rchigh lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.78 at ff_hot_rchigh lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.844338 at ff_hot_rchigh lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.71 at ff_hot_rchigh lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.783095 at ff_hot_rchigh lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.84 at ff_hot_rchigh lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.719583 at ff_hot_rchigh lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.66 at ff_hot_rchigh lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.9427 at ff_hot_rchigh lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.13 at ff_hot_rchigh lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.655283 at ff_hot_rchigh lg=17n pad_in=130f: qs 2 to 2.5

## Failed runs

None.
