Written by scripts/record_tables.py (`make pad-sweep`) from the values that signoff sim wrote. Do not edit by hand.

# Match against the input pad's capacitance

The sparam bench with the input pad and its ESD (pad_in, 100 fF estimated) 30% lighter and heavier, and L_g (lg, 14.5 nH in the design) from 13 to 17 nH, at the five corners in normal mode.

The runs were made on revision 3b4d9ec by `make pad-sweep`, which ran:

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

## Misses

None.

## Failed runs

- sparam tt hg=0.0 lg=14n pad_in=100f: the post of bench sparam exited with 1: measure.sparam: error: no local minimum inside the sweep; see build/records/pad-sweep/sparam/spec/sparam/tt_hg_0.0_lg_14n_pad_in_100f/post.log
- sparam ss_cold hg=0.0 lg=14n pad_in=100f: the post of bench sparam exited with 1: measure.sparam: error: no local minimum inside the sweep; see build/records/pad-sweep/sparam/spec/sparam/ss_cold_hg_0.0_lg_14n_pad_in_100f/post.log
