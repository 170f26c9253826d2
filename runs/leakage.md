Written by scripts/record_tables.py (`make leakage`) from the values that signoff sim wrote. Do not edit by hand.

# Supply current in power-down

The powerup bench with en at 0 at the five corners and the 28 crossings of runs/crossings.md. It ramps the supply from zero in 10 us and averages the supply current from 19 to 20 us. The row pd_current judges it at tt, and the design aims at 20 uA or less at ff_hot.

The runs were made on revision 9615b2c by `make leakage`, which ran:

    signoff sim runs/records.toml powerup --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh,tt_cold_1v7,tt_cold_1v9,tt_hot_1v7,tt_hot_1v9,ss_cold_1v7_rchigh,ss_cold_1v7_rclow,ss_cold_1v9_rchigh,ss_cold_1v9_rclow,ss_hot_1v7_rchigh,ss_hot_1v7_rclow,ss_hot_1v9_rchigh,ss_hot_1v9_rclow,ff_cold_1v7_rchigh,ff_cold_1v7_rclow,ff_cold_1v9_rchigh,ff_cold_1v9_rclow,ff_hot_1v7_rchigh,ff_hot_1v7_rclow,ff_hot_1v9_rchigh,ff_hot_1v9_rclow,sf_cold_1v7,sf_cold_1v9,sf_hot_1v7,sf_hot_1v9,fs_cold_1v7,fs_cold_1v9,fs_hot_1v7,fs_hot_1v9 --at en=0 --samples 0 -j 3 --out build/records/leakage/powerup

Not run: mismatch samples.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 25 | 1.8 | nominal |
| ss_cold | ss | -40 | 1.7 | high |
| ff_hot | ff | 105 | 1.9 | low |
| ff_cold | ff | -40 | 1.7 | low |
| ff_hot_rchigh | ff | 105 | 1.7 | high |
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

## Power-down

| Point | idd_ua |
|---|---|
| tt | 0.001820618 |
| ss_cold | 0.0002075841 |
| ff_hot | 1.528463 |
| ff_cold | 0.0002444597 |
| ff_hot_rchigh | 1.482206 |
| tt_cold_1v7 | 0.0002091798 |
| tt_cold_1v9 | 0.0002344148 |
| tt_hot_1v7 | 0.2646449 |
| tt_hot_1v9 | 0.2729775 |
| ss_cold_1v7_rchigh | 0.0002075841 |
| ss_cold_1v7_rclow | 0.0002070557 |
| ss_cold_1v9_rchigh | 0.0002326586 |
| ss_cold_1v9_rclow | 0.0002324459 |
| ss_hot_1v7_rchigh | 0.04380435 |
| ss_hot_1v7_rclow | 0.04376731 |
| ss_hot_1v9_rchigh | 0.04519956 |
| ss_hot_1v9_rclow | 0.04515476 |
| ff_cold_1v7_rchigh | 0.0002446936 |
| ff_cold_1v7_rclow | 0.0002444597 |
| ff_cold_1v9_rchigh | 0.0002716753 |
| ff_cold_1v9_rclow | 0.0002712317 |
| ff_hot_1v7_rchigh | 1.482206 |
| ff_hot_1v7_rclow | 1.481996 |
| ff_hot_1v9_rchigh | 1.528707 |
| ff_hot_1v9_rclow | 1.528463 |
| sf_cold_1v7 | 0.0002074653 |
| sf_cold_1v9 | 0.0002327908 |
| sf_hot_1v7 | 0.01528264 |
| sf_hot_1v9 | 0.01571276 |
| fs_cold_1v7 | 0.0005352044 |
| fs_cold_1v9 | 0.0005746434 |
| fs_hot_1v7 | 4.662153 |
| fs_hot_1v9 | 4.802651 |

Range over the points of power-down:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| powerup.idd_ua | 0.0002070557 (ss_cold_1v7_rclow) | 4.802651 (fs_hot_1v9) | pd_current at most 1 |

## Misses

None.

## Failed runs

None.
