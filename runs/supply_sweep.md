Written by scripts/record_tables.py (`make supply-sweep`) from the values that signoff sim wrote. Do not edit by hand.

# Supply current against supply voltage

The powerup bench at tt and ff_cold with vdd at 1.7, 1.8 and 1.9 V, in both modes. The design aims at a change of 5% or less of the 1.8 V current from 1.7 to 1.9 V.

The runs were made on revision 5789184 by `make supply-sweep`, which ran:

    signoff sim runs/records.toml powerup --corner tt,ff_cold --at vdd=1.7,1.8,1.9 --at hg=0,1 --samples 0 -j 3 --out build/records/supply-sweep/powerup

Not run: mismatch samples.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 25 | 1.8 | nominal |
| ff_cold | ff | -40 | 1.7 | low |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## Normal mode

| Point | idd_ma | power_mw |
|---|---|---|
| tt vdd=1.7 | 5.269128 | 8.957517 |
| tt vdd=1.8 | 5.378027 | 9.680449 |
| tt vdd=1.9 | 5.483593 | 10.41883 |
| ff_cold vdd=1.7 | 5.776291 | 9.819694 |
| ff_cold vdd=1.8 | 5.939754 | 10.69156 |
| ff_cold vdd=1.9 | 6.093982 | 11.57857 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| powerup.idd_ma | 5.269128 (tt vdd=1.7) | 6.093982 (ff_cold vdd=1.9) | startup at least 1; startup_mismatch at least 1 |
| powerup.power_mw | 8.957517 (tt vdd=1.7) | 11.57857 (ff_cold vdd=1.9) | power at most 30 |

## High gain

| Point | idd_ma | power_mw |
|---|---|---|
| tt vdd=1.7 | 7.554004 | 12.84181 |
| tt vdd=1.8 | 7.696619 | 13.85391 |
| tt vdd=1.9 | 7.835906 | 14.88822 |
| ff_cold vdd=1.7 | 8.248139 | 14.02184 |
| ff_cold vdd=1.8 | 8.496629 | 15.29393 |
| ff_cold vdd=1.9 | 8.735103 | 16.5967 |

Range over the points of high gain:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| powerup.idd_ma | 7.554004 (tt vdd=1.7) | 8.735103 (ff_cold vdd=1.9) | current_hg at least 7 |
| powerup.power_mw | 12.84181 (tt vdd=1.7) | 16.5967 (ff_cold vdd=1.9) | power_hg at most 30 |

## Misses

None.

## Failed runs

None.
