Written by scripts/record_tables.py (`make iip3-extracted`) from the values that signoff sim wrote. Do not edit by hand.

# IIP3 of the extracted core at tt

The tone2 bench at tt, in normal mode and in high gain.

The runs were made on revision 9980692 by `make iip3-extracted`, which ran:

    signoff sim runs/records.toml tone2 --corner tt --samples 0 -j 3 --out build/records/iip3-extracted/tone2

Not run: mismatch samples.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 25 | 1.8 | nominal |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## Normal mode

| Point | iip3_dbm | iip3_low_dbm | iip3_high_dbm | gain_db |
|---|---|---|---|---|
| tt | -3.86 | -3.86 | -3.80 | 14.39 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| tone2.iip3_dbm | -3.86 (tt) | -3.86 (tt) | iip3 at least -10; iip3_stretch at least -7 (stretch) |
| tone2.iip3_low_dbm | -3.86 (tt) | -3.86 (tt) | no row |
| tone2.iip3_high_dbm | -3.80 (tt) | -3.80 (tt) | no row |
| tone2.gain_db | 14.39 (tt) | 14.39 (tt) | no row |

## High gain

| Point | iip3_dbm |
|---|---|
| tt | -1.85 |

Range over the points of high gain:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| tone2.iip3_dbm | -1.85 (tt) | -1.85 (tt) | iip3_hg at least -15 |

## Misses

None.

## Failed runs

None.
