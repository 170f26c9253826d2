Written by scripts/record_tables.py (`make crossings`) from the values that signoff sim wrote. Do not edit by hand.

# Crossings

The sparam, powerup and tone2 benches at 28 crossings of process (tt, ss, ff, sf, fs), -40 and 105 C and 1.7 and 1.9 V, with the resistors and capacitors high and low against ss and ff, in normal mode and in high gain.

The runs were made on revision 1bb373d by `make crossings`, which ran:

    signoff sim runs/records.toml sparam --corner tt_cold_1v7,tt_cold_1v9,tt_hot_1v7,tt_hot_1v9,ss_cold_1v7_rchigh,ss_cold_1v7_rclow,ss_cold_1v9_rchigh,ss_cold_1v9_rclow,ss_hot_1v7_rchigh,ss_hot_1v7_rclow,ss_hot_1v9_rchigh,ss_hot_1v9_rclow,ff_cold_1v7_rchigh,ff_cold_1v7_rclow,ff_cold_1v9_rchigh,ff_cold_1v9_rclow,ff_hot_1v7_rchigh,ff_hot_1v7_rclow,ff_hot_1v9_rchigh,ff_hot_1v9_rclow,sf_cold_1v7,sf_cold_1v9,sf_hot_1v7,sf_hot_1v9,fs_cold_1v7,fs_cold_1v9,fs_hot_1v7,fs_hot_1v9 --at hg=0,1 --samples 0 -j 3 --out build/records/crossings/sparam
    signoff sim runs/records.toml powerup --corner tt_cold_1v7,tt_cold_1v9,tt_hot_1v7,tt_hot_1v9,ss_cold_1v7_rchigh,ss_cold_1v7_rclow,ss_cold_1v9_rchigh,ss_cold_1v9_rclow,ss_hot_1v7_rchigh,ss_hot_1v7_rclow,ss_hot_1v9_rchigh,ss_hot_1v9_rclow,ff_cold_1v7_rchigh,ff_cold_1v7_rclow,ff_cold_1v9_rchigh,ff_cold_1v9_rclow,ff_hot_1v7_rchigh,ff_hot_1v7_rclow,ff_hot_1v9_rchigh,ff_hot_1v9_rclow,sf_cold_1v7,sf_cold_1v9,sf_hot_1v7,sf_hot_1v9,fs_cold_1v7,fs_cold_1v9,fs_hot_1v7,fs_hot_1v9 --at hg=0,1 --samples 0 -j 3 --out build/records/crossings/powerup
    signoff sim runs/records.toml tone2 --corner tt_cold_1v7,tt_cold_1v9,tt_hot_1v7,tt_hot_1v9,ss_cold_1v7_rchigh,ss_cold_1v7_rclow,ss_cold_1v9_rchigh,ss_cold_1v9_rclow,ss_hot_1v7_rchigh,ss_hot_1v7_rclow,ss_hot_1v9_rchigh,ss_hot_1v9_rclow,ff_cold_1v7_rchigh,ff_cold_1v7_rclow,ff_cold_1v9_rchigh,ff_cold_1v9_rclow,ff_hot_1v7_rchigh,ff_hot_1v7_rclow,ff_hot_1v9_rchigh,ff_hot_1v9_rclow,sf_cold_1v7,sf_cold_1v9,sf_hot_1v7,sf_hot_1v9,fs_cold_1v7,fs_cold_1v9,fs_hot_1v7,fs_hot_1v9 --at hg=0,1 --samples 0 -j 3 --out build/records/crossings/tone2

Not run: mismatch samples; the rows that hold at tt only (power, current_hg, power_hg) are not judged at the crossings.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt_cold_1v7 | tt | -40 | 1.7 | nominal |
| tt_cold_1v9 | tt | -40 | 1.9 | nominal |
| tt_hot_1v7 | tt | 105 | 1.7 | nominal |
| tt_hot_1v9 | tt | 105 | 1.9 | nominal |
| ss_cold_1v7_rchigh | ss | -40 | 1.7 | high |
| ss_cold_1v7_rclow | ss | -40 | 1.7 | low |
| ss_cold_1v9_rchigh | ss | -40 | 1.9 | high |
| ss_cold_1v9_rclow | ss | -40 | 1.9 | low |
| ss_hot_1v7_rchigh | ss | 105 | 1.7 | high |
| ss_hot_1v7_rclow | ss | 105 | 1.7 | low |
| ss_hot_1v9_rchigh | ss | 105 | 1.9 | high |
| ss_hot_1v9_rclow | ss | 105 | 1.9 | low |
| ff_cold_1v7_rchigh | ff | -40 | 1.7 | high |
| ff_cold_1v7_rclow | ff | -40 | 1.7 | low |
| ff_cold_1v9_rchigh | ff | -40 | 1.9 | high |
| ff_cold_1v9_rclow | ff | -40 | 1.9 | low |
| ff_hot_1v7_rchigh | ff | 105 | 1.7 | high |
| ff_hot_1v7_rclow | ff | 105 | 1.7 | low |
| ff_hot_1v9_rchigh | ff | 105 | 1.9 | high |
| ff_hot_1v9_rclow | ff | 105 | 1.9 | low |
| sf_cold_1v7 | sf | -40 | 1.7 | nominal |
| sf_cold_1v9 | sf | -40 | 1.9 | nominal |
| sf_hot_1v7 | sf | 105 | 1.7 | nominal |
| sf_hot_1v9 | sf | 105 | 1.9 | nominal |
| fs_cold_1v7 | fs | -40 | 1.7 | nominal |
| fs_cold_1v9 | fs | -40 | 1.9 | nominal |
| fs_hot_1v7 | fs | 105 | 1.7 | nominal |
| fs_hot_1v9 | fs | 105 | 1.9 | nominal |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## Normal mode

| Point | s21_db | s11_db | s22_db | mu_min | mu_prime_min | qs | vds_m1 | idd_ma | power_mw | iip3_dbm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 14.57 | -20.35 | -16.08 | 1.000001 | 1.000602 | 2.17491 | 0.48817 | 4.361109 | 7.413886 | -5.43 |
| tt_cold_1v9 | 14.71 | -20.43 | -15.95 | 1.000001 | 1.000595 | 2.164047 | 0.5220938 | 4.570862 | 8.684637 | -5.06 |
| tt_hot_1v7 | 14.17 | -18.85 | -16.54 | 1.000001 | 1.000622 | 2.235512 | 0.5886862 | 6.142242 | 10.44181 | -3.52 |
| tt_hot_1v9 | 14.35 | -19.21 | -16.53 | 1.000001 | 1.000614 | 2.219383 | 0.6956403 | 6.343617 | 12.05287 | -2.96 |
| ss_cold_1v7_rchigh | 13.95 | -19.90 | -13.90 | 1.000002 | 1.000634 | 2.196764 | 0.4393203 | 3.521457 | 5.986477 | -6.20 |
| ss_cold_1v7_rclow | 14.58 | -18.01 | -9.95 | 1.000001 | 1.000587 | 2.199447 | 0.5175344 | 6.029053 | 10.24939 | -3.70 |
| ss_cold_1v9_rchigh | 14.10 | -20.07 | -13.97 | 1.000002 | 1.000628 | 2.184513 | 0.4675463 | 3.685817 | 7.003053 | -5.82 |
| ss_cold_1v9_rclow | 14.70 | -18.17 | -9.90 | 1.000001 | 1.000579 | 2.186022 | 0.5828179 | 6.312581 | 11.9939 | -3.08 |
| ss_hot_1v7_rchigh | 13.53 | -18.07 | -14.26 | 1.000002 | 1.000652 | 2.263685 | 0.5667384 | 5.058537 | 8.599513 | -3.89 |
| ss_hot_1v7_rclow | 13.69 | -15.73 | -9.68 | 1.000001 | 1.000631 | 2.318861 | 0.539301 | 10.03503 | 17.05954 | -2.11 |
| ss_hot_1v9_rchigh | 13.70 | -18.36 | -14.33 | 1.000002 | 1.000645 | 2.248977 | 0.6587237 | 5.215677 | 9.909787 | -3.37 |
| ss_hot_1v9_rclow | 14.00 | -16.21 | -9.75 | 1.000001 | 1.000614 | 2.29065 | 0.682307 | 10.34272 | 19.65118 | 0.38 |
| ff_cold_1v7_rchigh | 14.48 | -21.89 | -13.70 | 1.000002 | 1.000607 | 2.151789 | 0.4819523 | 3.541385 | 6.020354 | -6.44 |
| ff_cold_1v7_rclow | 14.99 | -19.54 | -10.09 | 1.000001 | 1.000561 | 2.159291 | 0.5662034 | 5.776291 | 9.819694 | -4.95 |
| ff_cold_1v9_rchigh | 14.67 | -21.89 | -13.80 | 1.000002 | 1.000599 | 2.139598 | 0.5115684 | 3.718047 | 7.064289 | -6.12 |
| ff_cold_1v9_rclow | 15.14 | -19.48 | -10.03 | 1.000001 | 1.000553 | 2.148431 | 0.6142423 | 6.093982 | 11.57857 | -4.48 |
| ff_hot_1v7_rchigh | 14.16 | -21.57 | -13.39 | 1.000002 | 1.000622 | 2.156914 | 0.6129355 | 4.827543 | 8.206824 | -5.21 |
| ff_hot_1v7_rclow | 14.47 | -19.24 | -10.30 | 1.000001 | 1.000589 | 2.20678 | 0.6150755 | 8.134302 | 13.82831 | -3.27 |
| ff_hot_1v9_rchigh | 14.35 | -21.55 | -13.52 | 1.000002 | 1.000613 | 2.145991 | 0.6799828 | 5.027561 | 9.552366 | -4.89 |
| ff_hot_1v9_rclow | 14.68 | -19.64 | -10.33 | 1.000001 | 1.000577 | 2.188385 | 0.7438541 | 8.479597 | 16.11124 | -2.50 |
| sf_cold_1v7 | 14.56 | -20.05 | -15.55 | 1.000001 | 1.000603 | 2.188204 | 0.4750137 | 4.264207 | 7.249152 | -5.62 |
| sf_cold_1v9 | 14.71 | -20.16 | -15.44 | 1.000001 | 1.000596 | 2.176093 | 0.5075917 | 4.485942 | 8.52329 | -5.24 |
| sf_hot_1v7 | 14.24 | -18.72 | -15.79 | 1.000001 | 1.00062 | 2.24193 | 0.6110741 | 5.991216 | 10.18507 | -3.65 |
| sf_hot_1v9 | 14.39 | -19.01 | -15.80 | 1.000001 | 1.000612 | 2.227726 | 0.6993363 | 6.209487 | 11.79803 | -3.17 |
| fs_cold_1v7 | 14.56 | -20.60 | -16.14 | 1.000001 | 1.000601 | 2.163753 | 0.4959498 | 4.454719 | 7.573022 | -5.26 |
| fs_cold_1v9 | 14.70 | -20.67 | -16.20 | 1.000001 | 1.000594 | 2.153411 | 0.535608 | 4.654426 | 8.843408 | -4.90 |
| fs_hot_1v7 | 14.10 | -18.87 | -16.99 | 1.000001 | 1.000625 | 2.232501 | 0.5613085 | 6.377273 | 10.84136 | -3.38 |
| fs_hot_1v9 | 14.30 | -19.31 | -17.01 | 1.000001 | 1.000615 | 2.213686 | 0.6821598 | 6.566059 | 12.47551 | -2.65 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam.s21_db | 13.53 (ss_hot_1v7_rchigh) | 15.14 (ff_cold_1v9_rclow) | s21 at least 10; s21_guaranteed at least 11; s21_highest at most 40 (stretch); s21_mismatch at least 10 |
| sparam.s11_db | -21.89 (ff_cold_1v9_rchigh) | -15.73 (ss_hot_1v7_rclow) | s11 at most -8 |
| sparam.s22_db | -17.01 (fs_hot_1v9) | -9.68 (ss_hot_1v7_rclow) | s22 at most -8 |
| sparam.mu_min | 1.000001 (ff_cold_1v7_rclow) | 1.000002 (ss_hot_1v7_rchigh) | mu at least 1 |
| sparam.mu_prime_min | 1.000553 (ff_cold_1v9_rclow) | 1.000652 (ss_hot_1v7_rchigh) | mu_prime at least 1 |
| sparam.qs | 2.139598 (ff_cold_1v9_rchigh) | 2.318861 (ss_hot_1v7_rclow) | qs 2 to 2.5 |
| sparam.vds_m1 | 0.4393203 (ss_cold_1v7_rchigh) | 0.7438541 (ff_hot_1v9_rclow) | no row |
| powerup.idd_ma | 3.521457 (ss_cold_1v7_rchigh) | 10.34272 (ss_hot_1v9_rclow) | startup at least 1; startup_mismatch at least 1 |
| powerup.power_mw | 5.986477 (ss_cold_1v7_rchigh) | 19.65118 (ss_hot_1v9_rclow) | no row |
| tone2.iip3_dbm | -6.44 (ff_cold_1v7_rchigh) | 0.38 (ss_hot_1v9_rclow) | iip3 at least -10; iip3_stretch at least -7 (stretch) |

## High gain

| Point | s21_db | s11_db | s22_db | mu_min | mu_prime_min | qs | vds_m1 | idd_ma | power_mw | iip3_dbm |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_cold_1v7 | 16.54 | -18.28 | -15.60 | 1.000001 | 1.000573 | 2.048879 | 0.588526 | 6.048629 | 10.28267 | -3.10 |
| tt_cold_1v9 | 16.70 | -18.03 | -15.61 | 1.000001 | 1.000564 | 2.032232 | 0.6816323 | 6.343387 | 12.05244 | -2.60 |
| tt_hot_1v7 | 15.72 | -20.36 | -16.60 | 1.000001 | 1.00061 | 2.152527 | 0.5956236 | 9.15606 | 15.5653 | -2.84 |
| tt_hot_1v9 | 15.96 | -19.78 | -16.44 | 1.000001 | 1.000597 | 2.126574 | 0.7430204 | 9.417421 | 17.8931 | -2.05 |
| ss_cold_1v7_rchigh | 15.67 | -20.63 | -10.66 | 1.000002 | 1.000603 | 2.067537 | 0.5471751 | 4.82217 | 8.19769 | -3.99 |
| ss_cold_1v7_rclow | 16.69 | -19.56 | -12.86 | 1.000001 | 1.000567 | 2.113658 | 0.5456705 | 9.104423 | 15.47752 | -1.92 |
| ss_cold_1v9_rchigh | 15.83 | -20.21 | -10.68 | 1.000002 | 1.000596 | 2.051651 | 0.6153108 | 5.052148 | 9.599081 | -3.50 |
| ss_cold_1v9_rclow | 16.89 | -19.15 | -12.97 | 1.000001 | 1.000554 | 2.091494 | 0.6869062 | 9.501609 | 18.05306 | -0.75 |
| ss_hot_1v7_rchigh | 14.88 ✗ | -20.61 | -11.07 | 1.000002 | 1.000635 | 2.173933 | 0.5814853 | 7.414379 | 12.60444 | -2.20 |
| ss_hot_1v7_rclow | 14.84 ✗ | -16.32 | -11.53 | 1.000001 | 1.000649 | 2.310448 | 0.5094891 | 14.38154 | 24.44861 | -5.16 |
| ss_hot_1v9_rchigh | 15.11 | -21.31 | -11.03 | 1.000002 | 1.000624 | 2.149226 | 0.7245456 | 7.598014 | 14.43623 | -1.40 |
| ss_hot_1v9_rclow | 15.31 | -17.18 | -11.78 | 1.000001 | 1.000629 | 2.265289 | 0.6341903 | 17.82048 | 33.85892 | -3.00 |
| ff_cold_1v7_rchigh | 16.17 | -18.15 | -10.48 | 1.000002 | 1.000576 | 2.005361 | 0.6042142 | 4.75075 | 8.076275 | -5.14 |
| ff_cold_1v7_rclow | 17.10 | -16.68 | -14.01 | 1.000001 | 1.000541 | 2.058433 | 0.6436387 | 8.248139 | 14.02184 | -3.82 |
| ff_cold_1v9_rchigh | 16.38 | -18.01 | -10.53 | 1.000002 | 1.000567 | 1.99137 | 0.656747 | 5.007614 | 9.514467 | -4.75 |
| ff_cold_1v9_rclow | 17.29 | -16.51 | -14.10 | 1.000001 | 1.00053 | 2.039102 | 0.7714589 | 8.735103 | 16.5967 | -3.46 |
| ff_hot_1v7_rchigh | 15.51 | -18.56 | -10.51 | 1.000002 | 1.000599 | 2.042285 | 0.6542212 | 6.511814 | 11.07008 | -4.52 |
| ff_hot_1v7_rclow | 15.99 | -16.95 | -13.58 | 1.000001 | 1.000591 | 2.153314 | 0.6033551 | 12.49577 | 21.24281 | -4.57 |
| ff_hot_1v9_rchigh | 15.73 | -18.12 | -10.48 | 1.000002 | 1.000588 | 2.020152 | 0.7874728 | 6.808274 | 12.93572 | -4.23 |
| ff_hot_1v9_rclow | 16.27 | -16.59 | -13.85 | 1.000001 | 1.000575 | 2.124112 | 0.7561355 | 13.2238 | 25.12522 | -3.35 |
| sf_cold_1v7 | 16.54 | -18.26 | -16.71 | 1.000001 | 1.000573 | 2.060411 | 0.6018875 | 5.894534 | 10.02071 | -3.24 |
| sf_cold_1v9 | 16.70 | -18.08 | -16.71 | 1.000001 | 1.000565 | 2.045116 | 0.672567 | 6.215439 | 11.80933 | -2.76 |
| sf_hot_1v7 | 15.82 | -19.99 | -17.92 | 1.000001 | 1.000605 | 2.154287 | 0.6311817 | 8.820061 | 14.9941 | -2.44 |
| sf_hot_1v9 | 16.04 | -19.51 | -17.65 | 1.000001 | 1.000593 | 2.130546 | 0.7764114 | 9.109103 | 17.3073 | -1.80 |
| fs_cold_1v7 | 16.51 | -18.35 | -14.74 | 1.000001 | 1.000574 | 2.041022 | 0.5645395 | 6.196071 | 10.53332 | -3.04 |
| fs_cold_1v9 | 16.69 | -18.02 | -14.74 | 1.000001 | 1.000564 | 2.022505 | 0.6775706 | 6.473227 | 12.29913 | -2.50 |
| fs_hot_1v7 | 15.58 | -20.77 | -15.87 | 1.000001 | 1.000617 | 2.157652 | 0.5579578 | 9.560911 | 16.25355 | -3.44 |
| fs_hot_1v9 | 15.87 | -20.08 | -15.70 | 1.000001 | 1.000601 | 2.126675 | 0.7063049 | 9.896615 | 18.80357 | -2.37 |

Range over the points of high gain:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam.s21_db | 14.84 (ss_hot_1v7_rclow) | 17.29 (ff_cold_1v9_rclow) | s21_hg at least 15 |
| sparam.s11_db | -21.31 (ss_hot_1v9_rchigh) | -16.32 (ss_hot_1v7_rclow) | s11_hg at most -8 |
| sparam.s22_db | -17.92 (sf_hot_1v7) | -10.48 (ff_cold_1v7_rchigh) | s22_hg at most -8 |
| sparam.mu_min | 1.000001 (ff_cold_1v7_rclow) | 1.000002 (ss_hot_1v7_rchigh) | mu_hg at least 1 |
| sparam.mu_prime_min | 1.00053 (ff_cold_1v9_rclow) | 1.000649 (ss_hot_1v7_rclow) | mu_prime_hg at least 1 |
| sparam.qs | 1.99137 (ff_cold_1v9_rchigh) | 2.310448 (ss_hot_1v7_rclow) | no row |
| sparam.vds_m1 | 0.5094891 (ss_hot_1v7_rclow) | 0.7874728 (ff_hot_1v9_rchigh) | no row |
| powerup.idd_ma | 4.75075 (ff_cold_1v7_rchigh) | 17.82048 (ss_hot_1v9_rclow) | no row |
| powerup.power_mw | 8.076275 (ff_cold_1v7_rchigh) | 33.85892 (ss_hot_1v9_rclow) | no row |
| tone2.iip3_dbm | -5.16 (ss_hot_1v7_rclow) | -0.75 (ss_cold_1v9_rclow) | iip3_hg at least -15 |

## Misses

- sparam.s21_db 14.88 at ss_hot_1v7_rchigh (high gain): s21_hg at least 15
- sparam.s21_db 14.84 at ss_hot_1v7_rclow (high gain): s21_hg at least 15

## Failed runs

None.
