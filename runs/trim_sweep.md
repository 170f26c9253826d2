Written by scripts/record_tables.py (`make trim-sweep`) from the values that signoff sim wrote. Do not edit by hand.

# Trim codes

The sparam, noise and tone2 benches at the five corners with hg at 0, tank_code from 0 to 7 at bias_code 4 and bias_code from 0 to 7 at tank_code 4. A higher tank_code adds capacitance to the drain tank, and a higher bias_code raises the bias current. The sparam_peak bench runs the sparam deck again and places the S21 peak (scripts/s21_peak.py).

The runs were made on revision e05f79a by `make trim-sweep`, which ran:

    signoff sim runs/records.toml sparam --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/sparam_tank_code
    signoff sim runs/records.toml sparam_peak --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/sparam_peak_tank_code
    signoff sim runs/records.toml noise --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/noise_tank_code
    signoff sim runs/records.toml tone2 --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/tone2_tank_code
    signoff sim runs/records.toml sparam --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/sparam_bias_code
    signoff sim runs/records.toml sparam_peak --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/sparam_peak_bias_code
    signoff sim runs/records.toml noise --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/noise_bias_code
    signoff sim runs/records.toml tone2 --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep/tone2_bias_code

Not run: mismatch samples, high gain.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 25 | 1.8 | nominal |
| ss_cold | ss | -40 | 1.7 | high |
| ff_hot | ff | 105 | 1.9 | low |
| ff_cold | ff | -40 | 1.7 | low |
| ff_hot_rchigh | ff | 105 | 1.7 | high |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## Normal mode

| Point | s21_peak_ghz | s21_db | s11_db | s22_db | mu_min | mu_prime_min | vgs_m1 | nf_db | iip3_dbm |
|---|---|---|---|---|---|---|---|---|---|
| tt tank_code=0 | 2.447194 | 14.47 | -18.70 | -13.10 | 1.000001 | 1.000603 | 0.9642904 | 2.45 | -4.01 |
| tt tank_code=1 | 2.442018 | 14.48 | -18.94 | -13.75 | 1.000001 | 1.000604 | 0.9642904 | 2.45 | -3.98 |
| tt tank_code=2 | 2.435308 | 14.48 | -19.26 | -14.65 | 1.000001 | 1.000605 | 0.9642904 | 2.45 | -3.94 |
| tt tank_code=3 | 2.430269 | 14.48 | -19.50 | -15.33 | 1.000001 | 1.000606 | 0.9642904 | 2.45 | -3.91 |
| tt tank_code=4 | 2.423274 | 14.48 | -19.82 | -16.29 | 1.000001 | 1.000606 | 0.9642904 | 2.45 | -3.86 |
| tt tank_code=5 | 2.418023 | 14.47 | -20.05 | -16.60 | 1.000001 | 1.000607 | 0.9642904 | 2.45 | -3.83 |
| tt tank_code=6 | 2.411431 | 14.45 | -20.32 | -15.53 | 1.000001 | 1.000607 | 0.9642904 | 2.45 | -3.78 |
| tt tank_code=7 | 2.406336 | 14.43 | -20.52 | -14.74 | 1.000001 | 1.000608 | 0.9642904 | 2.45 | -3.74 |
| ss_cold tank_code=0 | 2.415582 | 14.09 | -19.21 | -20.96 | 1.000002 | 1.000631 | 0.9712332 | 2.09 | -6.31 |
| ss_cold tank_code=1 | 2.409175 | 14.07 | -19.40 | -18.83 | 1.000002 | 1.000632 | 0.9712332 | 2.09 | -6.31 |
| ss_cold tank_code=2 | 2.400913 | 14.03 | -19.62 | -16.70 | 1.000002 | 1.000633 | 0.9712332 | 2.09 | -6.28 |
| ss_cold tank_code=3 | 2.39467 | 14.00 | -19.75 | -15.39 | 1.000002 | 1.000633 | 0.9712332 | 2.09 | -6.24 |
| ss_cold tank_code=4 | 2.3861 | 13.95 | -19.90 | -13.90 | 1.000002 | 1.000634 | 0.9712332 | 2.09 | -6.20 |
| ss_cold tank_code=5 | 2.379633 | 13.91 | -19.97 | -12.94 | 1.000002 | 1.000634 | 0.9712332 | 2.09 | -6.17 |
| ss_cold tank_code=6 | 2.371495 | 13.84 | -20.02 | -11.89 | 1.000002 | 1.000635 | 0.9712332 | 2.09 | -6.14 |
| ss_cold tank_code=7 | 2.36515 | 13.79 | -20.02 | -11.17 | 1.000002 | 1.000635 | 0.9712332 | 2.09 | -6.13 |
| ff_hot tank_code=0 | 2.470834 | 14.60 | -18.48 | -9.06 | 1.000001 | 1.000574 | 0.9950229 | 2.84 | -2.60 |
| ff_hot tank_code=1 | 2.466872 | 14.62 | -18.71 | -9.33 | 1.000001 | 1.000575 | 0.9950229 | 2.84 | -2.59 |
| ff_hot tank_code=2 | 2.461568 | 14.64 | -19.04 | -9.69 | 1.000001 | 1.000576 | 0.9950229 | 2.84 | -2.56 |
| ff_hot tank_code=3 | 2.45773 | 14.66 | -19.28 | -9.95 | 1.000001 | 1.000576 | 0.9950229 | 2.84 | -2.54 |
| ff_hot tank_code=4 | 2.452185 | 14.68 | -19.64 | -10.33 | 1.000001 | 1.000577 | 0.9950229 | 2.84 | -2.50 |
| ff_hot tank_code=5 | 2.448168 | 14.69 | -19.75 | -10.61 | 1.000001 | 1.000578 | 0.9950229 | 2.84 | -2.48 |
| ff_hot tank_code=6 | 2.442972 | 14.70 | -19.78 | -10.96 | 1.000001 | 1.000578 | 0.9950229 | 2.84 | -2.45 |
| ff_hot tank_code=7 | 2.43909 | 14.70 | -19.81 | -11.21 | 1.000001 | 1.000579 | 0.9950229 | 2.84 | -2.42 |
| ff_cold tank_code=0 | 2.475069 | 14.89 | -18.41 | -8.83 | 1.000001 | 1.000558 | 0.9470729 | 1.93 | -5.07 |
| ff_cold tank_code=1 | 2.471022 | 14.91 | -18.64 | -9.09 | 1.000001 | 1.000559 | 0.9470729 | 1.93 | -5.03 |
| ff_cold tank_code=2 | 2.465574 | 14.94 | -18.95 | -9.45 | 1.000001 | 1.00056 | 0.9470729 | 1.93 | -5.00 |
| ff_cold tank_code=3 | 2.461644 | 14.96 | -19.19 | -9.71 | 1.000001 | 1.00056 | 0.9470729 | 1.93 | -4.98 |
| ff_cold tank_code=4 | 2.455917 | 14.99 | -19.54 | -10.09 | 1.000001 | 1.000561 | 0.9470729 | 1.93 | -4.95 |
| ff_cold tank_code=5 | 2.451785 | 15.00 | -19.79 | -10.36 | 1.000001 | 1.000562 | 0.9470729 | 1.93 | -4.93 |
| ff_cold tank_code=6 | 2.446423 | 15.02 | -20.13 | -10.70 | 1.000001 | 1.000562 | 0.9470729 | 1.93 | -4.89 |
| ff_cold tank_code=7 | 2.442424 | 15.02 | -20.39 | -10.95 | 1.000001 | 1.000563 | 0.9470729 | 1.93 | -4.87 |
| ff_hot_rchigh tank_code=0 | 2.401745 | 14.33 | -20.72 | -19.55 | 1.000002 | 1.000618 | 0.8966541 | 2.96 | -5.38 |
| ff_hot_rchigh tank_code=1 | 2.395387 | 14.30 | -20.90 | -17.73 | 1.000002 | 1.000619 | 0.8966541 | 2.96 | -5.35 |
| ff_hot_rchigh tank_code=2 | 2.387344 | 14.26 | -21.14 | -15.90 | 1.000002 | 1.00062 | 0.8966541 | 2.96 | -5.30 |
| ff_hot_rchigh tank_code=3 | 2.381141 | 14.22 | -21.33 | -14.73 | 1.000002 | 1.000621 | 0.8966541 | 2.97 | -5.26 |
| ff_hot_rchigh tank_code=4 | 2.372772 | 14.16 | -21.57 | -13.39 | 1.000002 | 1.000622 | 0.8966541 | 2.97 | -5.21 |
| ff_hot_rchigh tank_code=5 | 2.366337 | 14.10 | -21.77 | -12.51 | 1.000002 | 1.000622 | 0.8966541 | 2.97 | -5.18 |
| ff_hot_rchigh tank_code=6 | 2.358438 | 14.03 | -22.00 | -11.56 | 1.000002 | 1.000623 | 0.8966541 | 2.97 | -5.13 |
| ff_hot_rchigh tank_code=7 | 2.352185 | 13.96 | -22.19 | -10.89 | 1.000002 | 1.000624 | 0.8966541 | 2.97 | -5.09 |
| tt bias_code=0 | 2.43392 | 13.54 | -17.71 | -15.61 | 1.000001 | 1.000642 | 0.9217471 | 2.58 | -6.46 |
| tt bias_code=1 | 2.431153 | 13.81 | -18.23 | -15.81 | 1.000001 | 1.000633 | 0.9317372 | 2.54 | -5.80 |
| tt bias_code=2 | 2.428442 | 14.06 | -18.76 | -15.99 | 1.000001 | 1.000623 | 0.9420297 | 2.51 | -5.15 |
| tt bias_code=3 | 2.425801 | 14.28 | -19.29 | -16.15 | 1.000001 | 1.000615 | 0.9527757 | 2.48 | -4.51 |
| tt bias_code=4 | 2.423274 | 14.48 | -19.82 | -16.29 | 1.000001 | 1.000606 | 0.9642904 | 2.45 | -3.86 |
| tt bias_code=5 | 2.420953 | 14.65 | -20.31 | -16.39 | 1.000001 | 1.000599 | 0.9771122 | 2.43 | -3.21 |
| tt bias_code=6 | 2.418902 | 14.80 | -20.76 | -16.47 | 1.000001 | 1.000593 | 0.9917043 | 2.41 | -2.55 |
| tt bias_code=7 | 2.417109 | 14.94 | -21.15 | -16.51 | 1.000001 | 1.000587 | 1.008204 | 2.39 | -1.87 |
| ss_cold bias_code=0 | 2.395646 | 12.87 | -17.96 | -14.75 | 1.000002 | 1.000669 | 0.9421095 | 2.22 | -8.36 ○ |
| ss_cold bias_code=1 | 2.393179 | 13.18 | -18.46 | -14.52 | 1.000002 | 1.00066 | 0.9492503 | 2.18 | -7.79 ○ |
| ss_cold bias_code=2 | 2.39077 | 13.46 | -18.95 | -14.30 | 1.000002 | 1.000651 | 0.9564604 | 2.15 | -7.25 ○ |
| ss_cold bias_code=3 | 2.388409 | 13.72 | -19.44 | -14.09 | 1.000002 | 1.000642 | 0.9637729 | 2.12 | -6.71 |
| ss_cold bias_code=4 | 2.3861 | 13.95 | -19.90 | -13.90 | 1.000002 | 1.000634 | 0.9712332 | 2.09 | -6.20 |
| ss_cold bias_code=5 | 2.383884 | 14.17 | -20.34 | -13.71 | 1.000002 | 1.000626 | 0.9789158 | 2.07 | -5.70 |
| ss_cold bias_code=6 | 2.381777 | 14.37 | -20.75 | -13.54 | 1.000002 | 1.000618 | 0.9869575 | 2.05 | -5.19 |
| ss_cold bias_code=7 | 2.379791 | 14.55 | -21.11 | -13.38 | 1.000002 | 1.00061 | 0.9955873 | 2.03 | -4.69 |
| ff_hot bias_code=0 | 2.466126 | 14.04 | -17.62 | -9.85 | 1.000001 | 1.000604 | 0.9250798 | 2.95 | -5.28 |
| ff_hot bias_code=1 | 2.462239 | 14.25 | -18.17 | -10.00 | 1.000001 | 1.000595 | 0.939566 | 2.91 | -4.64 |
| ff_hot bias_code=2 | 2.458472 | 14.43 | -18.72 | -10.14 | 1.000001 | 1.000587 | 0.9554974 | 2.88 | -3.97 |
| ff_hot bias_code=3 | 2.455087 | 14.57 | -19.22 | -10.25 | 1.000001 | 1.000581 | 0.9737782 | 2.86 | -3.27 |
| ff_hot bias_code=4 | 2.452185 | 14.68 | -19.64 | -10.33 | 1.000001 | 1.000577 | 0.9950229 | 2.84 | -2.50 |
| ff_hot bias_code=5 | 2.449707 | 14.75 | -19.59 | -10.39 | 1.000001 | 1.000574 | 1.019652 | 2.82 | -1.68 |
| ff_hot bias_code=6 | 2.447578 | 14.80 | -19.47 | -10.43 | 1.000001 | 1.000573 | 1.048357 | 2.80 | -0.80 |
| ff_hot bias_code=7 | 2.445706 | 14.83 | -19.38 | -10.44 | 1.000001 | 1.000573 | 1.082246 | 2.79 | 0.10 |
| ff_cold bias_code=0 | 2.469732 | 14.13 | -17.33 | -9.60 | 1.000001 | 1.000597 | 0.9097053 | 2.01 | -6.96 |
| ff_cold bias_code=1 | 2.466311 | 14.38 | -17.86 | -9.73 | 1.000001 | 1.000587 | 0.918533 | 1.99 | -6.51 |
| ff_cold bias_code=2 | 2.462859 | 14.61 | -18.40 | -9.86 | 1.000001 | 1.000578 | 0.9275894 | 1.97 | -5.99 |
| ff_cold bias_code=3 | 2.459376 | 14.81 | -18.96 | -9.98 | 1.000001 | 1.000569 | 0.9370196 | 1.95 | -5.47 |
| ff_cold bias_code=4 | 2.455917 | 14.99 | -19.54 | -10.09 | 1.000001 | 1.000561 | 0.9470729 | 1.93 | -4.95 |
| ff_cold bias_code=5 | 2.452615 | 15.14 | -20.10 | -10.18 | 1.000001 | 1.000554 | 0.9581822 | 1.92 | -4.42 |
| ff_cold bias_code=6 | 2.449602 | 15.27 | -20.49 | -10.26 | 1.000001 | 1.000549 | 0.9707765 | 1.90 | -3.88 |
| ff_cold bias_code=7 | 2.446896 | 15.38 | -20.25 | -10.32 | 1.000001 | 1.000544 | 0.9850308 | 1.89 | -3.34 |
| ff_hot_rchigh bias_code=0 | 2.385314 | 13.28 | -19.77 | -14.46 | 1.000002 | 1.000656 | 0.858446 | 3.11 ○ | -6.58 |
| ff_hot_rchigh bias_code=1 | 2.381995 | 13.54 | -20.54 | -14.17 | 1.000002 | 1.000647 | 0.8673854 | 3.07 ○ | -6.23 |
| ff_hot_rchigh bias_code=2 | 2.378734 | 13.77 | -21.32 | -13.88 | 1.000002 | 1.000638 | 0.8765784 | 3.03 ○ | -5.89 |
| ff_hot_rchigh bias_code=3 | 2.375604 | 13.98 | -22.01 | -13.63 | 1.000002 | 1.000629 | 0.8862523 | 3.00 | -5.55 |
| ff_hot_rchigh bias_code=4 | 2.372772 | 14.16 | -21.57 | -13.39 | 1.000002 | 1.000622 | 0.8966541 | 2.97 | -5.21 |
| ff_hot_rchigh bias_code=5 | 2.370232 | 14.31 | -21.16 | -13.18 | 1.000002 | 1.000615 | 0.9079046 | 2.94 | -4.85 |
| ff_hot_rchigh bias_code=6 | 2.36795 | 14.45 | -20.80 | -13.00 | 1.000002 | 1.000609 | 0.9200162 | 2.92 | -4.46 |
| ff_hot_rchigh bias_code=7 | 2.365893 | 14.56 | -20.47 | -12.84 | 1.000002 | 1.000604 | 0.9330038 | 2.90 | -4.05 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam_peak.s21_peak_ghz | 2.352185 (ff_hot_rchigh tank_code=7) | 2.475069 (ff_cold tank_code=0) | no row |
| sparam.s21_db | 12.87 (ss_cold bias_code=0) | 15.38 (ff_cold bias_code=7) | s21 at least 10; s21_guaranteed at least 11; s21_guaranteed_mismatch at least 11; s21_highest at most 40 (stretch); s21_mismatch at least 10 |
| sparam.s11_db | -22.19 (ff_hot_rchigh tank_code=7) | -17.33 (ff_cold bias_code=0) | s11 at most -8 |
| sparam.s22_db | -20.96 (ss_cold tank_code=0) | -8.83 (ff_cold tank_code=0) | s22 at most -8 |
| sparam.mu_min | 1.000001 (ff_cold tank_code=0) | 1.000002 (ff_hot_rchigh tank_code=0) | mu at least 1 |
| sparam.mu_prime_min | 1.000544 (ff_cold bias_code=7) | 1.000669 (ss_cold bias_code=0) | mu_prime at least 1 |
| sparam.vgs_m1 | 0.858446 (ff_hot_rchigh bias_code=0) | 1.082246 (ff_hot bias_code=7) | no row |
| noise.nf_db | 1.89 (ff_cold bias_code=7) | 3.11 (ff_hot_rchigh bias_code=0) | nf at most 4; nf_stretch at most 3 (stretch) |
| tone2.iip3_dbm | -8.36 (ss_cold bias_code=0) | 0.10 (ff_hot bias_code=7) | iip3 at least -10; iip3_stretch at least -7 (stretch) |

## Misses

- tone2.iip3_dbm -8.36 at ss_cold bias_code=0: iip3_stretch at least -7 (stretch)
- tone2.iip3_dbm -7.79 at ss_cold bias_code=1: iip3_stretch at least -7 (stretch)
- tone2.iip3_dbm -7.25 at ss_cold bias_code=2: iip3_stretch at least -7 (stretch)
- noise.nf_db 3.11 at ff_hot_rchigh bias_code=0: nf_stretch at most 3 (stretch)
- noise.nf_db 3.07 at ff_hot_rchigh bias_code=1: nf_stretch at most 3 (stretch)
- noise.nf_db 3.03 at ff_hot_rchigh bias_code=2: nf_stretch at most 3 (stretch)

## Failed runs

None.
