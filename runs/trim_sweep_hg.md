Written by scripts/record_tables.py (`make trim-sweep-hg`) from the values that signoff sim wrote. Do not edit by hand.

# Trim codes in high gain

The sparam, noise and tone2 benches at the five corners with hg at 1, tank_code from 0 to 7 at bias_code 4 and bias_code from 0 to 7 at tank_code 4. A higher tank_code adds capacitance to the drain tank, and a higher bias_code raises the bias current. The sparam_peak bench runs the sparam deck again and places the S21 peak (scripts/s21_peak.py).

The runs were made on revision 79d0759 by `make trim-sweep-hg`, which ran:

    signoff sim runs/records.toml sparam --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/sparam_tank_code
    signoff sim runs/records.toml sparam_peak --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/sparam_peak_tank_code
    signoff sim runs/records.toml noise --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/noise_tank_code
    signoff sim runs/records.toml tone2 --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at tank_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/tone2_tank_code
    signoff sim runs/records.toml sparam --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/sparam_bias_code
    signoff sim runs/records.toml sparam_peak --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/sparam_peak_bias_code
    signoff sim runs/records.toml noise --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/noise_bias_code
    signoff sim runs/records.toml tone2 --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=1 --at bias_code=0,1,2,3,4,5,6,7 --samples 0 -j 3 --out build/records/trim-sweep-hg/tone2_bias_code

Not run: mismatch samples, normal mode.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 25 | 1.8 | nominal |
| ss_cold | ss | -40 | 1.7 | high |
| ff_hot | ff | 105 | 1.9 | low |
| ff_cold | ff | -40 | 1.7 | low |
| ff_hot_rchigh | ff | 105 | 1.7 | high |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## High gain

| Point | s21_peak_ghz | s21_db | s11_db | s22_db | mu_min | mu_prime_min | vgs_m1 | nf_db | iip3_dbm |
|---|---|---|---|---|---|---|---|---|---|
| tt tank_code=0 | 2.428877 | 16.33 | -18.86 | -16.49 | 1.000001 | 1.000579 | 1.026679 | 2.36 | -2.07 |
| tt tank_code=1 | 2.423052 | 16.33 | -18.87 | -17.95 | 1.000001 | 1.00058 | 1.026679 | 2.36 | -2.02 |
| tt tank_code=2 | 2.415513 | 16.33 | -18.87 | -19.44 | 1.000001 | 1.000581 | 1.026679 | 2.36 | -1.97 |
| tt tank_code=3 | 2.409869 | 16.32 | -18.87 | -17.78 | 1.000001 | 1.000582 | 1.026679 | 2.36 | -1.93 |
| tt tank_code=4 | 2.402046 | 16.30 | -18.87 | -15.91 | 1.000001 | 1.000583 | 1.026679 | 2.36 | -1.85 |
| tt tank_code=5 | 2.39621 | 16.28 | -18.88 | -14.75 | 1.000001 | 1.000583 | 1.026679 | 2.36 | -1.80 |
| tt tank_code=6 | 2.388906 | 16.24 | -18.88 | -13.50 | 1.000001 | 1.000584 | 1.026679 | 2.36 | -1.72 |
| tt tank_code=7 | 2.383233 | 16.21 | -18.89 | -12.66 | 1.000001 | 1.000585 | 1.026679 | 2.36 | -1.66 |
| ss_cold tank_code=0 | 2.393976 | 15.88 | -20.47 | -14.64 | 1.000002 | 1.0006 | 1.005053 | 1.99 | -4.14 |
| ss_cold tank_code=1 | 2.386889 | 15.85 | -20.51 | -13.62 | 1.000002 | 1.000601 | 1.005053 | 1.99 | -4.11 |
| ss_cold tank_code=2 | 2.377757 | 15.80 | -20.56 | -12.43 | 1.000002 | 1.000602 | 1.005053 | 1.99 | -4.06 |
| ss_cold tank_code=3 | 2.37086 | 15.75 | -20.59 | -11.64 | 1.000002 | 1.000602 | 1.005053 | 1.99 | -4.03 |
| ss_cold tank_code=4 | 2.361409 | 15.67 | -20.63 | -10.66 | 1.000002 | 1.000603 | 1.005053 | 2.00 | -3.99 |
| ss_cold tank_code=5 | 2.354257 | 15.60 | -20.66 | -10.00 | 1.000002 | 1.000604 | 1.005053 | 2.00 | -3.96 |
| ss_cold tank_code=6 | 2.345329 | 15.51 | -20.69 | -9.25 | 1.000002 | 1.000605 | 1.005053 | 2.00 | -3.93 |
| ss_cold tank_code=7 | 2.33845 | 15.44 | -20.71 | -8.73 | 1.000002 | 1.000605 | 1.005053 | 2.00 | -3.91 |
| ff_hot tank_code=0 | 2.455351 | 16.20 | -16.62 | -11.22 | 1.000001 | 1.000573 | 1.122853 | 2.76 | -3.35 |
| ff_hot tank_code=1 | 2.450891 | 16.22 | -16.61 | -11.72 | 1.000001 | 1.000573 | 1.122853 | 2.76 | -3.36 |
| ff_hot tank_code=2 | 2.444923 | 16.25 | -16.60 | -12.44 | 1.000001 | 1.000574 | 1.122853 | 2.76 | -3.37 |
| ff_hot tank_code=3 | 2.440619 | 16.26 | -16.60 | -13.00 | 1.000001 | 1.000575 | 1.122853 | 2.76 | -3.36 |
| ff_hot tank_code=4 | 2.434405 | 16.27 | -16.59 | -13.85 | 1.000001 | 1.000575 | 1.122853 | 2.76 | -3.35 |
| ff_hot tank_code=5 | 2.429919 | 16.28 | -16.59 | -14.50 | 1.000001 | 1.000576 | 1.122853 | 2.76 | -3.33 |
| ff_hot tank_code=6 | 2.42412 | 16.28 | -16.59 | -15.39 | 1.000001 | 1.000577 | 1.122853 | 2.76 | -3.31 |
| ff_hot tank_code=7 | 2.419799 | 16.28 | -16.60 | -16.07 | 1.000001 | 1.000577 | 1.122853 | 2.76 | -3.28 |
| ff_cold tank_code=0 | 2.457774 | 17.00 | -17.00 | -11.15 | 1.000001 | 1.000537 | 1.001007 | 1.87 | -3.81 |
| ff_cold tank_code=1 | 2.45309 | 17.03 | -16.93 | -11.68 | 1.000001 | 1.000538 | 1.001007 | 1.87 | -3.83 |
| ff_cold tank_code=2 | 2.446799 | 17.06 | -16.84 | -12.46 | 1.000001 | 1.000539 | 1.001007 | 1.87 | -3.83 |
| ff_cold tank_code=3 | 2.442275 | 17.08 | -16.78 | -13.06 | 1.000001 | 1.00054 | 1.001007 | 1.87 | -3.83 |
| ff_cold tank_code=4 | 2.435696 | 17.10 | -16.68 | -14.01 | 1.000001 | 1.000541 | 1.001007 | 1.87 | -3.82 |
| ff_cold tank_code=5 | 2.430966 | 17.11 | -16.62 | -14.75 | 1.000001 | 1.000541 | 1.001007 | 1.87 | -3.81 |
| ff_cold tank_code=6 | 2.424839 | 17.12 | -16.54 | -15.78 | 1.000001 | 1.000542 | 1.001007 | 1.87 | -3.79 |
| ff_cold tank_code=7 | 2.420281 | 17.12 | -16.49 | -16.58 | 1.000001 | 1.000543 | 1.001007 | 1.87 | -3.78 |
| ff_hot_rchigh tank_code=0 | 2.379214 | 15.77 | -18.16 | -14.31 | 1.000002 | 1.000595 | 0.9469286 | 2.86 | -4.79 |
| ff_hot_rchigh tank_code=1 | 2.372279 | 15.72 | -18.25 | -13.31 | 1.000002 | 1.000596 | 0.9469286 | 2.86 | -4.74 |
| ff_hot_rchigh tank_code=2 | 2.363508 | 15.66 | -18.35 | -12.19 | 1.000002 | 1.000597 | 0.9469286 | 2.86 | -4.66 |
| ff_hot_rchigh tank_code=3 | 2.356783 | 15.60 | -18.44 | -11.43 | 1.000002 | 1.000598 | 0.9469286 | 2.86 | -4.61 |
| ff_hot_rchigh tank_code=4 | 2.347744 | 15.51 | -18.56 | -10.51 | 1.000002 | 1.000599 | 0.9469286 | 2.86 | -4.52 |
| ff_hot_rchigh tank_code=5 | 2.340811 | 15.43 | -18.65 | -9.89 | 1.000002 | 1.0006 | 0.9469286 | 2.86 | -4.46 |
| ff_hot_rchigh tank_code=6 | 2.332266 | 15.33 | -18.76 | -9.19 | 1.000002 | 1.000601 | 0.9469286 | 2.86 | -4.37 |
| ff_hot_rchigh tank_code=7 | 2.325514 | 15.25 | -18.85 | -8.69 | 1.000002 | 1.000602 | 0.9469286 | 2.86 | -4.31 |
| tt bias_code=0 | 2.409961 | 15.76 | -19.93 | -16.88 | 1.000001 | 1.000606 | 0.9642904 | 2.43 | -3.97 |
| tt bias_code=1 | 2.407576 | 15.92 | -19.62 | -16.59 | 1.000001 | 1.000599 | 0.9771122 | 2.41 | -3.42 |
| tt bias_code=2 | 2.405475 | 16.07 | -19.33 | -16.33 | 1.000001 | 1.000593 | 0.9917043 | 2.39 | -2.88 |
| tt bias_code=3 | 2.403645 | 16.19 | -19.09 | -16.11 | 1.000001 | 1.000587 | 1.008204 | 2.37 | -2.36 |
| tt bias_code=4 | 2.402046 | 16.30 | -18.87 | -15.91 | 1.000001 | 1.000583 | 1.026679 | 2.36 | -1.85 |
| tt bias_code=5 | 2.400653 | 16.39 | -18.69 | -15.74 | 1.000001 | 1.000579 | 1.047301 | 2.34 | -1.38 |
| tt bias_code=6 | 2.399456 | 16.48 | -18.53 | -15.58 | 1.000001 | 1.000576 | 1.070362 | 2.33 | -0.97 |
| tt bias_code=7 | 2.398419 | 16.55 | -18.40 | -15.44 | 1.000001 | 1.000574 | 1.09625 | 2.32 | -0.63 |
| ss_cold bias_code=0 | 2.369611 | 14.93 ✗ | -22.11 | -10.96 | 1.000002 | 1.000634 | 0.9712332 | 2.08 | -5.98 |
| ss_cold bias_code=1 | 2.367365 | 15.14 | -22.25 | -10.88 | 1.000002 | 1.000626 | 0.9789158 | 2.05 | -5.47 |
| ss_cold bias_code=2 | 2.365204 | 15.34 | -21.66 | -10.80 | 1.000002 | 1.000618 | 0.9869575 | 2.03 | -4.96 |
| ss_cold bias_code=3 | 2.363224 | 15.51 | -21.12 | -10.72 | 1.000002 | 1.00061 | 0.9955873 | 2.01 | -4.47 |
| ss_cold bias_code=4 | 2.361409 | 15.67 | -20.63 | -10.66 | 1.000002 | 1.000603 | 1.005053 | 2.00 | -3.99 |
| ss_cold bias_code=5 | 2.359763 | 15.81 | -20.20 | -10.59 | 1.000002 | 1.000597 | 1.015471 | 1.98 | -3.51 |
| ss_cold bias_code=6 | 2.358266 | 15.94 | -19.81 | -10.54 | 1.000002 | 1.000591 | 1.026839 | 1.97 | -3.03 |
| ss_cold bias_code=7 | 2.356903 | 16.06 | -19.47 | -10.49 | 1.000002 | 1.000586 | 1.039157 | 1.95 | -2.55 |
| ff_hot bias_code=0 | 2.442834 | 16.16 | -17.02 | -13.20 | 1.000001 | 1.000577 | 0.9950229 | 2.82 | -5.02 |
| ff_hot bias_code=1 | 2.440287 | 16.23 | -16.87 | -13.43 | 1.000001 | 1.000574 | 1.019652 | 2.80 | -4.60 |
| ff_hot bias_code=2 | 2.438107 | 16.27 | -16.76 | -13.61 | 1.000001 | 1.000573 | 1.048357 | 2.78 | -4.17 |
| ff_hot bias_code=3 | 2.436197 | 16.29 | -16.67 | -13.75 | 1.000001 | 1.000573 | 1.082246 | 2.77 | -3.75 |
| ff_hot bias_code=4 | 2.434405 | 16.27 | -16.59 | -13.85 | 1.000001 | 1.000575 | 1.122853 | 2.76 | -3.35 |
| ff_hot bias_code=5 | 2.432595 | 16.22 | -16.51 | -13.91 | 1.000001 | 1.000579 | 1.171756 | 2.75 | -3.03 |
| ff_hot bias_code=6 | 2.430802 | 16.13 | -16.43 | -13.90 | 1.000001 | 1.000584 | 1.228636 | 2.75 | -2.88 |
| ff_hot bias_code=7 | 2.429302 | 16.00 | -16.36 | -13.81 | 1.000001 | 1.000591 | 1.286729 | 2.75 | -3.01 |
| ff_cold bias_code=0 | 2.448005 | 16.65 | -17.59 | -12.92 | 1.000001 | 1.000561 | 0.9470729 | 1.91 | -5.38 |
| ff_cold bias_code=1 | 2.444453 | 16.79 | -17.32 | -13.24 | 1.000001 | 1.000554 | 0.9581822 | 1.90 | -4.98 |
| ff_cold bias_code=2 | 2.441219 | 16.91 | -17.08 | -13.53 | 1.000001 | 1.000549 | 0.9707765 | 1.89 | -4.59 |
| ff_cold bias_code=3 | 2.438318 | 17.01 | -16.87 | -13.79 | 1.000001 | 1.000544 | 0.9850308 | 1.88 | -4.20 |
| ff_cold bias_code=4 | 2.435696 | 17.10 | -16.68 | -14.01 | 1.000001 | 1.000541 | 1.001007 | 1.87 | -3.82 |
| ff_cold bias_code=5 | 2.433302 | 17.17 | -16.52 | -14.20 | 1.000001 | 1.000538 | 1.018828 | 1.86 | -3.44 |
| ff_cold bias_code=6 | 2.431092 | 17.23 | -16.37 | -14.37 | 1.000001 | 1.000536 | 1.03871 | 1.85 | -3.06 |
| ff_cold bias_code=7 | 2.429016 | 17.27 | -16.24 | -14.51 | 1.000001 | 1.000534 | 1.060943 | 1.85 | -2.68 |
| ff_hot_rchigh bias_code=0 | 2.356217 | 15.02 | -20.00 | -10.85 | 1.000002 | 1.000622 | 0.8966541 | 2.95 | -5.74 |
| ff_hot_rchigh bias_code=1 | 2.353713 | 15.17 | -19.56 | -10.75 | 1.000002 | 1.000615 | 0.9079046 | 2.92 | -5.46 |
| ff_hot_rchigh bias_code=2 | 2.351507 | 15.30 | -19.18 | -10.66 | 1.000002 | 1.000609 | 0.9200162 | 2.90 | -5.17 |
| ff_hot_rchigh bias_code=3 | 2.349526 | 15.41 | -18.85 | -10.58 | 1.000002 | 1.000604 | 0.9330038 | 2.88 | -4.85 |
| ff_hot_rchigh bias_code=4 | 2.347744 | 15.51 | -18.56 | -10.51 | 1.000002 | 1.000599 | 0.9469286 | 2.86 | -4.52 |
| ff_hot_rchigh bias_code=5 | 2.346144 | 15.59 | -18.31 | -10.45 | 1.000002 | 1.000596 | 0.9619013 | 2.84 | -4.17 |
| ff_hot_rchigh bias_code=6 | 2.344721 | 15.66 | -18.09 | -10.40 | 1.000002 | 1.000593 | 0.9780786 | 2.83 | -3.80 |
| ff_hot_rchigh bias_code=7 | 2.343484 | 15.72 | -17.91 | -10.35 | 1.000002 | 1.000591 | 0.9956631 | 2.81 | -3.43 |

Range over the points of high gain:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam_peak.s21_peak_ghz | 2.325514 (ff_hot_rchigh tank_code=7) | 2.457774 (ff_cold tank_code=0) | no row |
| sparam.s21_db | 14.93 (ss_cold bias_code=0) | 17.27 (ff_cold bias_code=7) | s21_hg at least 15 |
| sparam.s11_db | -22.25 (ss_cold bias_code=1) | -16.24 (ff_cold bias_code=7) | s11_hg at most -8 |
| sparam.s22_db | -19.44 (tt tank_code=2) | -8.69 (ff_hot_rchigh tank_code=7) | s22_hg at most -8 |
| sparam.mu_min | 1.000001 (ff_cold tank_code=0) | 1.000002 (ff_hot_rchigh tank_code=0) | mu_hg at least 1 |
| sparam.mu_prime_min | 1.000534 (ff_cold bias_code=7) | 1.000634 (ss_cold bias_code=0) | mu_prime_hg at least 1 |
| sparam.vgs_m1 | 0.8966541 (ff_hot_rchigh bias_code=0) | 1.286729 (ff_hot bias_code=7) | no row |
| noise.nf_db | 1.85 (ff_cold bias_code=7) | 2.95 (ff_hot_rchigh bias_code=0) | nf_hg at most 3 |
| tone2.iip3_dbm | -5.98 (ss_cold bias_code=0) | -0.63 (tt bias_code=7) | iip3_hg at least -15 |

## Misses

- sparam.s21_db 14.93 at ss_cold bias_code=0 (high gain): s21_hg at least 15

## Failed runs

None.
