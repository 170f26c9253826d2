Written by scripts/record_tables.py (`make iip3-mismatch`) from the values that signoff sim wrote. Do not edit by hand.

# IIP3 over mismatch at ff_cold

The tone2 bench at ff_cold in normal mode, nominal and over 16 mismatch samples of signoff's fixed seeds.

The runs were made on revision a0743f3 by `make iip3-mismatch`, which ran:

    signoff sim runs/records.toml tone2 --corner ff_cold --at hg=0 --samples 16 -j 3 --out build/records/iip3-mismatch/tone2

Not run: high gain, and the samples of the other tone2 figures.

| Corner | Process | Temperature (C) | vdd (V) | Resistors and capacitors |
|---|---|---|---|---|
| ff_cold | ff | -40 | 1.7 | low |

Each figure is judged by the rows of runs/records.toml and the files that it includes that hold in its mode and at its corner. ✗ marks a figure that misses a row, ○ one that misses only a stretch row. A run that failed reads failed.

## Normal mode

| Point | iip3_dbm | iip3_low_dbm | iip3_high_dbm | gain_db |
|---|---|---|---|---|
| ff_cold | -4.95 | -4.85 | -4.95 | 14.91 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| tone2.iip3_dbm | -4.95 (ff_cold) | -4.95 (ff_cold) | iip3 at least -10; iip3_stretch at least -7 (stretch) |
| tone2.iip3_low_dbm | -4.85 (ff_cold) | -4.85 (ff_cold) | no row |
| tone2.iip3_high_dbm | -4.95 (ff_cold) | -4.95 (ff_cold) | no row |
| tone2.gain_db | 14.91 (ff_cold) | 14.91 (ff_cold) | no row |

## Mismatch samples

| Point | Figure | Samples | Nominal | Lowest | Highest |
|---|---|---|---|---|---|
| ff_cold | tone2.iip3_dbm | 16 | -4.95 | -5.99 (sample 6) | -4.15 (sample 7) |

## Misses

None.

## Failed runs

None.
