Written by scripts/record_tables.py (`make pad-sweep`) from the values that signoff sim wrote. Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench with the input pad and its ESD (pad_in, 100 fF estimated) 30% lighter and heavier, and L_g (lg, 14.5 nH in the design) from 13 to 17 nH, at the five corners in normal mode.

The runs were made on revision afd3eea by `make pad-sweep`, which ran:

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

signoff wrote no values for the rows that it reported as not measured, so 532 figures come from the lines that signoff sim printed, to five significant digits.

## Normal mode

| Point | s11_db | s21_db | qs | mu_min |
|---|---|---|---|---|
| tt lg=13n pad_in=70f | -5.61 ✗ | 14.42 | 2.1812 | 1 |
| tt lg=13n pad_in=100f | -9.74 | 14.42 | 2.1794 | 1 |
| tt lg=13n pad_in=130f | -17.44 | 14.00 | 2.0745 | 1 |
| tt lg=13.5n pad_in=70f | -6.58 ✗ | 14.62 | 2.2345 | 1 |
| tt lg=13.5n pad_in=100f | -11.93 | 14.49 | 2.1979 | 1 |
| tt lg=13.5n pad_in=130f | -17.17 | 13.92 | 2.0556 | 1 |
| tt lg=14n pad_in=70f | -7.77 ✗ | 14.80 | 2.2794 | 1 |
| tt lg=14n pad_in=100f | failed | failed | failed | failed |
| tt lg=14n pad_in=130f | -13.53 | 13.79 | 2.0239 | 1 |
| tt lg=14.5n pad_in=70f | -9.27 | 14.93 | 2.3139 | 1 |
| tt lg=14.5n pad_in=100f | -19.82 | 14.48 | 2.1941 | 1 |
| tt lg=14.5n pad_in=130f | -11.04 | 13.60 | 1.9814 ✗ | 1 |
| tt lg=15n pad_in=70f | -11.22 | 15.01 | 2.3364 | 1 |
| tt lg=15n pad_in=100f | -16.46 | 14.39 | 2.1719 | 1 |
| tt lg=15n pad_in=130f | -9.22 | 13.37 | 1.9299 ✗ | 1 |
| tt lg=15.5n pad_in=70f | -13.88 | 15.05 | 2.3459 | 1 |
| tt lg=15.5n pad_in=100f | -13.04 | 14.25 | 2.1376 | 1 |
| tt lg=15.5n pad_in=130f | -7.83 ✗ | 13.11 | 1.8719 ✗ | 1 |
| tt lg=16n pad_in=70f | -17.87 | 15.03 | 2.3418 | 1 |
| tt lg=16n pad_in=100f | -10.72 | 14.07 | 2.0927 | 1 |
| tt lg=16n pad_in=130f | -6.73 ✗ | 12.81 | 1.8094 ✗ | 1 |
| tt lg=16.5n pad_in=70f | -17.72 | 14.97 | 2.3244 | 1 |
| tt lg=16.5n pad_in=100f | -9.02 | 13.84 | 2.0395 | 1 |
| tt lg=16.5n pad_in=130f | -5.85 ✗ | 12.49 | 1.7444 ✗ | 1 |
| tt lg=17n pad_in=70f | -13.98 | 14.86 | 2.2945 | 1 |
| tt lg=17n pad_in=100f | -7.70 ✗ | 13.59 | 1.9799 ✗ | 1 |
| tt lg=17n pad_in=130f | -5.13 ✗ | 12.16 | 1.6784 ✗ | 1 |
| ss_cold lg=13n pad_in=70f | -5.68 ✗ | 13.82 | 2.1663 | 1 |
| ss_cold lg=13n pad_in=100f | -9.79 | 13.88 | 2.1771 | 1 |
| ss_cold lg=13n pad_in=130f | -17.79 | 13.51 | 2.0844 | 1 |
| ss_cold lg=13.5n pad_in=70f | -6.63 ✗ | 14.03 | 2.2186 | 1 |
| ss_cold lg=13.5n pad_in=100f | -11.97 | 13.95 | 2.1968 | 1 |
| ss_cold lg=13.5n pad_in=130f | -18.30 | 13.44 | 2.0671 | 1 |
| ss_cold lg=14n pad_in=70f | -7.80 ✗ | 14.20 | 2.263 | 1 |
| ss_cold lg=14n pad_in=100f | failed | failed | failed | failed |
| ss_cold lg=14n pad_in=130f | -14.21 | 13.31 | 2.0372 | 1 |
| ss_cold lg=14.5n pad_in=70f | -9.26 | 14.33 | 2.2978 | 1 |
| ss_cold lg=14.5n pad_in=100f | -19.90 | 13.95 | 2.1968 | 1 |
| ss_cold lg=14.5n pad_in=130f | -11.52 | 13.13 | 1.9964 ✗ | 1 |
| ss_cold lg=15n pad_in=70f | -11.13 | 14.42 | 2.3215 | 1 |
| ss_cold lg=15n pad_in=100f | -17.61 | 13.88 | 2.1771 | 1 |
| ss_cold lg=15n pad_in=130f | -9.59 | 12.91 | 1.9466 ✗ | 1 |
| ss_cold lg=15.5n pad_in=70f | -13.64 | 14.46 | 2.3329 | 1 |
| ss_cold lg=15.5n pad_in=100f | -13.79 | 13.75 | 2.1454 | 1 |
| ss_cold lg=15.5n pad_in=130f | -8.12 | 12.66 | 1.89 ✗ | 1 |
| ss_cold lg=16n pad_in=70f | -17.28 | 14.46 | 2.3316 | 1 |
| ss_cold lg=16n pad_in=100f | -11.28 | 13.57 | 2.1033 | 1 |
| ss_cold lg=16n pad_in=130f | -6.97 ✗ | 12.37 | 1.8287 ✗ | 1 |
| ss_cold lg=16.5n pad_in=70f | -18.79 | 14.41 | 2.3176 | 1 |
| ss_cold lg=16.5n pad_in=100f | -9.46 | 13.36 | 2.0527 | 1 |
| ss_cold lg=16.5n pad_in=130f | -6.05 ✗ | 12.06 | 1.7646 ✗ | 1 |
| ss_cold lg=17n pad_in=70f | -14.84 | 14.31 | 2.2915 | 1 |
| ss_cold lg=17n pad_in=100f | -8.06 | 13.12 | 1.9955 ✗ | 1 |
| ss_cold lg=17n pad_in=130f | -5.30 ✗ | 11.73 | 1.6992 ✗ | 1 |
| ff_hot lg=13n pad_in=70f | -5.57 ✗ | 14.71 | 2.1994 | 1 |
| ff_hot lg=13n pad_in=100f | -9.73 | 14.65 | 2.1811 | 1 |
| ff_hot lg=13n pad_in=130f | -17.12 | 14.17 | 2.0613 | 1 |
| ff_hot lg=13.5n pad_in=70f | -6.56 ✗ | 14.92 | 2.2537 | 1 |
| ff_hot lg=13.5n pad_in=100f | -11.95 | 14.71 | 2.1978 | 1 |
| ff_hot lg=13.5n pad_in=130f | -15.84 | 14.08 | 2.04 | 1 |
| ff_hot lg=14n pad_in=70f | -7.79 ✗ | 15.09 | 2.2985 | 1 |
| ff_hot lg=14n pad_in=100f | -15.04 | 14.72 | 2.2003 | 1 |
| ff_hot lg=14n pad_in=130f | -12.69 | 13.93 | 2.0059 | 1 |
| ff_hot lg=14.5n pad_in=70f | -9.35 | 15.22 | 2.332 | 1 |
| ff_hot lg=14.5n pad_in=100f | -19.64 | 14.68 | 2.1884 | 1 |
| ff_hot lg=14.5n pad_in=130f | -10.43 | 13.73 | 1.961 ✗ | 1 |
| ff_hot lg=15n pad_in=70f | -11.39 | 15.29 | 2.3524 | 1 |
| ff_hot lg=15n pad_in=100f | -15.05 | 14.57 | 2.1627 | 1 |
| ff_hot lg=15n pad_in=130f | -8.75 | 13.49 | 1.9075 ✗ | 1 |
| ff_hot lg=15.5n pad_in=70f | -14.21 | 15.32 | 2.3587 | 1 |
| ff_hot lg=15.5n pad_in=100f | -12.10 | 14.42 | 2.1247 | 1 |
| ff_hot lg=15.5n pad_in=130f | -7.45 ✗ | 13.22 | 1.8477 ✗ | 1 |
| ff_hot lg=16n pad_in=70f | -18.53 | 15.29 | 2.3504 | 1 |
| ff_hot lg=16n pad_in=100f | -10.02 | 14.22 | 2.0763 | 1 |
| ff_hot lg=16n pad_in=130f | -6.42 ✗ | 12.91 | 1.7837 ✗ | 1 |
| ff_hot lg=16.5n pad_in=70f | -16.06 | 15.21 | 2.3281 | 1 |
| ff_hot lg=16.5n pad_in=100f | -8.46 | 13.98 | 2.0198 | 1 |
| ff_hot lg=16.5n pad_in=130f | -5.58 ✗ | 12.58 | 1.7176 ✗ | 1 |
| ff_hot lg=17n pad_in=70f | -12.81 | 15.07 | 2.293 | 1 |
| ff_hot lg=17n pad_in=100f | -7.24 ✗ | 13.71 | 1.9573 ✗ | 1 |
| ff_hot lg=17n pad_in=130f | -4.90 ✗ | 12.24 | 1.6509 ✗ | 1 |
| ff_cold lg=13n pad_in=70f | -5.54 ✗ | 15.00 | 2.1645 | 1 |
| ff_cold lg=13n pad_in=100f | -9.66 | 14.94 | 2.1471 | 1 |
| ff_cold lg=13n pad_in=130f | -17.25 | 14.47 | 2.0325 | 1 |
| ff_cold lg=13.5n pad_in=70f | -6.51 ✗ | 15.21 | 2.2181 | 1 |
| ff_cold lg=13.5n pad_in=100f | -11.83 | 15.01 | 2.1649 | 1 |
| ff_cold lg=13.5n pad_in=130f | -16.70 | 14.39 | 2.0136 | 1 |
| ff_cold lg=14n pad_in=70f | -7.71 ✗ | 15.38 | 2.2628 | 1 |
| ff_cold lg=14n pad_in=100f | -14.86 | 15.03 | 2.169 | 1 |
| ff_cold lg=14n pad_in=130f | -13.23 | 14.25 | 1.9822 ✗ | 1 |
| ff_cold lg=14.5n pad_in=70f | -9.23 | 15.51 | 2.2967 | 1 |
| ff_cold lg=14.5n pad_in=100f | -19.54 | 14.99 | 2.1593 | 1 |
| ff_cold lg=14.5n pad_in=130f | -10.83 | 14.07 | 1.9401 ✗ | 1 |
| ff_cold lg=15n pad_in=70f | -11.21 | 15.59 | 2.3181 | 1 |
| ff_cold lg=15n pad_in=100f | -15.73 | 14.89 | 2.1362 | 1 |
| ff_cold lg=15n pad_in=130f | -9.06 | 13.84 | 1.8893 ✗ | 1 |
| ff_cold lg=15.5n pad_in=70f | -13.91 | 15.62 | 2.326 | 1 |
| ff_cold lg=15.5n pad_in=100f | -12.56 | 14.75 | 2.101 | 1 |
| ff_cold lg=15.5n pad_in=130f | -7.70 ✗ | 13.57 | 1.8321 ✗ | 1 |
| ff_cold lg=16n pad_in=70f | -18.01 | 15.60 | 2.32 | 1 |
| ff_cold lg=16n pad_in=100f | -10.36 | 14.56 | 2.0556 | 1 |
| ff_cold lg=16n pad_in=130f | -6.62 ✗ | 13.27 | 1.7706 ✗ | 1 |
| ff_cold lg=16.5n pad_in=70f | -16.70 | 15.53 | 2.3004 | 1 |
| ff_cold lg=16.5n pad_in=100f | -8.73 | 14.33 | 2.0018 | 1 |
| ff_cold lg=16.5n pad_in=130f | -5.76 ✗ | 12.95 | 1.7066 ✗ | 1 |
| ff_cold lg=17n pad_in=70f | -13.26 | 15.40 | 2.2681 | 1 |
| ff_cold lg=17n pad_in=100f | -7.47 ✗ | 14.07 | 1.942 ✗ | 1 |
| ff_cold lg=17n pad_in=130f | -5.05 ✗ | 12.62 | 1.6418 ✗ | 1 |
| ff_hot_rchigh lg=13n pad_in=70f | -6.10 ✗ | 14.14 | 2.1566 | 1 |
| ff_hot_rchigh lg=13n pad_in=100f | -10.55 | 14.14 | 2.1522 | 1 |
| ff_hot_rchigh lg=13n pad_in=130f | -19.47 | 13.72 | 2.0494 | 1 |
| ff_hot_rchigh lg=13.5n pad_in=70f | -7.15 ✗ | 14.34 | 2.2046 | 1 |
| ff_hot_rchigh lg=13.5n pad_in=100f | -13.00 | 14.20 | 2.1668 | 1 |
| ff_hot_rchigh lg=13.5n pad_in=130f | -16.97 | 13.63 | 2.0285 | 1 |
| ff_hot_rchigh lg=14n pad_in=70f | -8.44 | 14.49 | 2.244 | 1 |
| ff_hot_rchigh lg=14n pad_in=100f | -16.58 | 14.20 | 2.1684 | 1 |
| ff_hot_rchigh lg=14n pad_in=130f | -13.37 | 13.49 | 1.9957 ✗ | 1 |
| ff_hot_rchigh lg=14.5n pad_in=70f | -10.08 | 14.60 | 2.2732 | 1 |
| ff_hot_rchigh lg=14.5n pad_in=100f | -21.57 | 14.15 | 2.1569 | 1 |
| ff_hot_rchigh lg=14.5n pad_in=130f | -10.93 | 13.30 | 1.9527 ✗ | 1 |
| ff_hot_rchigh lg=15n pad_in=70f | -12.22 | 14.67 | 2.291 | 1 |
| ff_hot_rchigh lg=15n pad_in=100f | -16.02 | 14.06 | 2.133 | 1 |
| ff_hot_rchigh lg=15n pad_in=130f | -9.15 | 13.07 | 1.9015 ✗ | 1 |
| ff_hot_rchigh lg=15.5n pad_in=70f | -15.19 | 14.69 | 2.2964 | 1 |
| ff_hot_rchigh lg=15.5n pad_in=100f | -12.80 | 13.91 | 2.0979 | 1 |
| ff_hot_rchigh lg=15.5n pad_in=130f | -7.78 ✗ | 12.80 | 1.8443 ✗ | 1 |
| ff_hot_rchigh lg=16n pad_in=70f | -19.77 | 14.66 | 2.2892 | 1 |
| ff_hot_rchigh lg=16n pad_in=100f | -10.58 | 13.73 | 2.0532 | 1 |
| ff_hot_rchigh lg=16n pad_in=130f | -6.71 ✗ | 12.51 | 1.7831 ✗ | 1 |
| ff_hot_rchigh lg=16.5n pad_in=70f | -16.74 | 14.59 | 2.2698 | 1 |
| ff_hot_rchigh lg=16.5n pad_in=100f | -8.94 | 13.50 | 2.0008 | 1 |
| ff_hot_rchigh lg=16.5n pad_in=130f | -5.84 ✗ | 12.20 | 1.7196 ✗ | 1 |
| ff_hot_rchigh lg=17n pad_in=70f | -13.51 | 14.47 | 2.239 | 1 |
| ff_hot_rchigh lg=17n pad_in=100f | -7.66 ✗ | 13.25 | 1.9427 ✗ | 1 |
| ff_hot_rchigh lg=17n pad_in=130f | -5.13 ✗ | 11.87 | 1.6553 ✗ | 1 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam.s11_db | -21.57 (ff_hot_rchigh lg=14.5n pad_in=100f) | -4.90 (ff_hot lg=17n pad_in=130f) | s11 at most -8 |
| sparam.s21_db | 11.73 (ss_cold lg=17n pad_in=130f) | 15.62 (ff_cold lg=15.5n pad_in=70f) | s21 at least 10; s21_guaranteed at least 11; s21_guaranteed_mismatch at least 11; s21_highest at most 40 (stretch); s21_mismatch at least 10 |
| sparam.qs | 1.6418 (ff_cold lg=17n pad_in=130f) | 2.3587 (ff_hot lg=15.5n pad_in=70f) | qs 2 to 2.5 |
| sparam.mu_min | 1 (tt lg=13n pad_in=70f) | 1 (tt lg=13n pad_in=70f) | mu at least 1 |

## Misses

- sparam.s11_db -5.61 at tt lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.58 at tt lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.77 at tt lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.9814 at tt lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.9299 at tt lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.83 at tt lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.8719 at tt lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.73 at tt lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.8094 at tt lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.85 at tt lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.7444 at tt lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.70 at tt lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.9799 at tt lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.13 at tt lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.6784 at tt lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.68 at ss_cold lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.63 at ss_cold lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.80 at ss_cold lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.9964 at ss_cold lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.9466 at ss_cold lg=15n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.89 at ss_cold lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.97 at ss_cold lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.8287 at ss_cold lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.05 at ss_cold lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.7646 at ss_cold lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.9955 at ss_cold lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.30 at ss_cold lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.6992 at ss_cold lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.57 at ff_hot lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.56 at ff_hot lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.79 at ff_hot lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.961 at ff_hot lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.9075 at ff_hot lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.45 at ff_hot lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.8477 at ff_hot lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.42 at ff_hot lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.7837 at ff_hot lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.58 at ff_hot lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.7176 at ff_hot lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.24 at ff_hot lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.9573 at ff_hot lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -4.90 at ff_hot lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.6509 at ff_hot lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.54 at ff_cold lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -6.51 at ff_cold lg=13.5n pad_in=70f: s11 at most -8
- sparam.s11_db -7.71 at ff_cold lg=14n pad_in=70f: s11 at most -8
- sparam.qs 1.9822 at ff_cold lg=14n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.9401 at ff_cold lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.8893 at ff_cold lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.70 at ff_cold lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.8321 at ff_cold lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.62 at ff_cold lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.7706 at ff_cold lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.76 at ff_cold lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.7066 at ff_cold lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.47 at ff_cold lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.942 at ff_cold lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.05 at ff_cold lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.6418 at ff_cold lg=17n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.10 at ff_hot_rchigh lg=13n pad_in=70f: s11 at most -8
- sparam.s11_db -7.15 at ff_hot_rchigh lg=13.5n pad_in=70f: s11 at most -8
- sparam.qs 1.9957 at ff_hot_rchigh lg=14n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.9527 at ff_hot_rchigh lg=14.5n pad_in=130f: qs 2 to 2.5
- sparam.qs 1.9015 at ff_hot_rchigh lg=15n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.78 at ff_hot_rchigh lg=15.5n pad_in=130f: s11 at most -8
- sparam.qs 1.8443 at ff_hot_rchigh lg=15.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -6.71 at ff_hot_rchigh lg=16n pad_in=130f: s11 at most -8
- sparam.qs 1.7831 at ff_hot_rchigh lg=16n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -5.84 at ff_hot_rchigh lg=16.5n pad_in=130f: s11 at most -8
- sparam.qs 1.7196 at ff_hot_rchigh lg=16.5n pad_in=130f: qs 2 to 2.5
- sparam.s11_db -7.66 at ff_hot_rchigh lg=17n pad_in=100f: s11 at most -8
- sparam.qs 1.9427 at ff_hot_rchigh lg=17n pad_in=100f: qs 2 to 2.5
- sparam.s11_db -5.13 at ff_hot_rchigh lg=17n pad_in=130f: s11 at most -8
- sparam.qs 1.6553 at ff_hot_rchigh lg=17n pad_in=130f: qs 2 to 2.5

## Failed runs

- sparam tt hg=0.0 lg=14n pad_in=100f: the post of bench sparam exited with 1: measure.sparam: error: no local minimum inside the sweep; see build/records/pad-sweep/sparam/spec/sparam/tt_hg_0.0_lg_14n_pad_in_100f/post.log
- sparam ss_cold hg=0.0 lg=14n pad_in=100f: the post of bench sparam exited with 1: measure.sparam: error: no local minimum inside the sweep; see build/records/pad-sweep/sparam/spec/sparam/ss_cold_hg_0.0_lg_14n_pad_in_100f/post.log
