Written by scripts/record_tables.py (`make stability-fine`) from the values that signoff sim wrote. Do not edit by hand.

# Stability on a 1 MHz grid

benches/sparam_fine.sp repeats the S-parameter sweep of the sparam bench from 4 to 8 GHz in 1 MHz steps, between the 10 MHz points at which the sparam bench judges mu and mu'. It was run at the five corners at tank codes 0, 4 and 7, in both modes. scripts/fine_stability.py gives the lowest mu and mu' of the sweep and their frequencies.

The runs were made on revision 8a5f692 by `make stability-fine`, which ran:

    signoff sim runs/records.toml sparam_fine --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --at hg=0,1 --at tank_code=0,4,7 --samples 0 -j 3 --out build/records/stability-fine/sparam_fine

Not run: mismatch samples, the bias codes other than 4.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 25 | 1.8 | nominal |
| ss_cold | ss | -40 | 1.7 | high |
| ff_hot | ff | 105 | 1.9 | low |
| ff_cold | ff | -40 | 1.7 | low |
| ff_hot_rchigh | ff | 105 | 1.7 | high |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## Normal mode

| Point | mu_min | mu_min_ghz | mu_prime_min | mu_prime_min_ghz |
|---|---|---|---|---|
| tt tank_code=0 | 1.139745 | 4.586 | 1.00784 | 8 |
| tt tank_code=4 | 1.130812 | 4.501 | 1.007565 | 8 |
| tt tank_code=7 | 1.125348 | 4.444 | 1.007397 | 8 |
| ss_cold tank_code=0 | 1.18326 | 4.347 | 1.007365 | 8 |
| ss_cold tank_code=4 | 1.16957 | 4.255 | 1.007066 | 8 |
| ss_cold tank_code=7 | 1.161289 | 4.193 | 1.006893 | 8 |
| ff_hot tank_code=0 | 1.105881 | 4.85 | 1.008207 | 8 |
| ff_hot tank_code=4 | 1.100808 | 4.774 | 1.007997 | 8 |
| ff_hot tank_code=7 | 1.097701 | 4.723 | 1.007865 | 8 |
| ff_cold tank_code=0 | 1.088771 | 4.924 | 1.008123 | 8 |
| ff_cold tank_code=4 | 1.083106 | 4.841 | 1.007891 | 8 |
| ff_cold tank_code=7 | 1.07966 | 4.785 | 1.007746 | 8 |
| ff_hot_rchigh tank_code=0 | 1.212228 | 4.315 | 1.007885 | 8 |
| ff_hot_rchigh tank_code=4 | 1.197793 | 4.228 | 1.007564 | 8 |
| ff_hot_rchigh tank_code=7 | 1.188999 | 4.169 | 1.007377 | 8 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam_fine.mu_min | 1.07966 (ff_cold tank_code=7) | 1.212228 (ff_hot_rchigh tank_code=0) | mu_fine at least 1 |
| sparam_fine.mu_min_ghz | 4.169 (ff_hot_rchigh tank_code=7) | 4.924 (ff_cold tank_code=0) | no row |
| sparam_fine.mu_prime_min | 1.006893 (ss_cold tank_code=7) | 1.008207 (ff_hot tank_code=0) | mu_prime_fine at least 1 |
| sparam_fine.mu_prime_min_ghz | 8 (tt tank_code=0) | 8 (tt tank_code=0) | no row |

## High gain

| Point | mu_min | mu_min_ghz | mu_prime_min | mu_prime_min_ghz |
|---|---|---|---|---|
| tt tank_code=0 | 1.112351 | 4.391 | 1.007553 | 8 |
| tt tank_code=4 | 1.1047 | 4.308 | 1.007312 | 8 |
| tt tank_code=7 | 1.100077 | 4.254 | 1.007165 | 8 |
| ss_cold tank_code=0 | 1.156945 | 4.183 | 1.007169 | 8 |
| ss_cold tank_code=4 | 1.144633 | 4.093 | 1.006905 | 8 |
| ss_cold tank_code=7 | 1.137256 | 4.034 | 1.006754 | 8 |
| ff_hot tank_code=0 | 1.08024 | 4.644 | 1.007796 | 8 |
| ff_hot tank_code=4 | 1.076211 | 4.572 | 1.007619 | 8 |
| ff_hot tank_code=7 | 1.07378 | 4.523 | 1.007508 | 8 |
| ff_cold tank_code=0 | 1.059204 | 4.687 | 1.007753 | 8 |
| ff_cold tank_code=4 | 1.054749 | 4.607 | 1.007551 | 8 |
| ff_cold tank_code=7 | 1.052092 | 4.554 | 1.007425 | 8 |
| ff_hot_rchigh tank_code=0 | 1.188224 | 4.181 | 1.007627 | 8 |
| ff_hot_rchigh tank_code=4 | 1.175136 | 4.096 | 1.007348 | 8 |
| ff_hot_rchigh tank_code=7 | 1.167213 | 4.038 | 1.007186 | 8 |

Range over the points of high gain:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| sparam_fine.mu_min | 1.052092 (ff_cold tank_code=7) | 1.188224 (ff_hot_rchigh tank_code=0) | mu_fine_hg at least 1 |
| sparam_fine.mu_min_ghz | 4.034 (ss_cold tank_code=7) | 4.687 (ff_cold tank_code=0) | no row |
| sparam_fine.mu_prime_min | 1.006754 (ss_cold tank_code=7) | 1.007796 (ff_hot tank_code=0) | mu_prime_fine_hg at least 1 |
| sparam_fine.mu_prime_min_ghz | 8 (tt tank_code=0) | 8 (tt tank_code=0) | no row |

## Misses

None.

## Failed runs

None.
