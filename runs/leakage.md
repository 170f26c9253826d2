Written by scripts/leakage.py (`make leakage`). Do not edit by hand.

# Supply current in power-down

With en low, the power-down switches pull pbias to vdd and nbias and vcas to vss, and the start-up kick is held off, so only leakage flows from vdd. The powerup bench (benches/powerup.sp) ramps the supply from zero in 10 us and averages the supply current from 19 to 20 us, which it prints in uA as idd_ua.

The bench was run with en at 0 (the parameter en of benches/package.spice, hg at 0) at the five corners and at the 28 crossings of runs/crossings.md, without mismatch samples, on revision 8392c82 of the project, copied at the start of the record (files fingerprint 3a1d01feab3c). Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. The currents are those that each run logged.

The row pd_current of signoff/partrack_lna.toml bounds the current at tt to 1 uA. At ff_hot the design aims at 20 uA or less, and no row judges it. The runs use the scratch configuration build/records/leakage/leakage.toml, which the script writes with the library and cells of signoff/partrack_lna.toml and the powerup bench alone, and which CI never reads.

## Findings

- At tt the power-down current is 0.001821 uA against the row pd_current of 1 uA, met.
- At ff_hot the power-down current is 1.528 uA against the design aim of 20 uA, met.
- The highest of the crossings at -40 C is 0.0005746 uA, at fs_cold_1v9.
- The highest of the crossings at 105 C is 4.803 uA, at fs_hot_1v9.

## Corners

| Corner | Conditions | I_DD in power-down (uA) | Judged by |
|---|---|---|---|
| tt | tt, 25 C, 1.8 V | 0.001821 | row pd_current, at most 1 uA: met |
| ss_cold | ss, -40 C, 1.7 V, resistors and capacitors high | 0.0002076 |  |
| ff_hot | ff, 105 C, 1.9 V, resistors and capacitors low | 1.528 | design aim, at most 20 uA: met |
| ff_cold | ff, -40 C, 1.7 V, resistors and capacitors low | 0.0002445 |  |
| ff_hot_rchigh | ff, 105 C, 1.7 V, resistors and capacitors high | 1.482 |  |

## Crossings

| Crossing | Conditions | I_DD in power-down (uA) |
|---|---|---|
| tt_cold_1v7 | tt, -40 C, 1.7 V | 0.0002092 |
| tt_cold_1v9 | tt, -40 C, 1.9 V | 0.0002344 |
| tt_hot_1v7 | tt, 105 C, 1.7 V | 0.2646 |
| tt_hot_1v9 | tt, 105 C, 1.9 V | 0.2730 |
| ss_cold_1v7_rchigh | ss, -40 C, 1.7 V, resistors and capacitors high | 0.0002076 |
| ss_cold_1v7_rclow | ss, -40 C, 1.7 V, resistors and capacitors low | 0.0002071 |
| ss_cold_1v9_rchigh | ss, -40 C, 1.9 V, resistors and capacitors high | 0.0002327 |
| ss_cold_1v9_rclow | ss, -40 C, 1.9 V, resistors and capacitors low | 0.0002324 |
| ss_hot_1v7_rchigh | ss, 105 C, 1.7 V, resistors and capacitors high | 0.04380 |
| ss_hot_1v7_rclow | ss, 105 C, 1.7 V, resistors and capacitors low | 0.04377 |
| ss_hot_1v9_rchigh | ss, 105 C, 1.9 V, resistors and capacitors high | 0.04520 |
| ss_hot_1v9_rclow | ss, 105 C, 1.9 V, resistors and capacitors low | 0.04515 |
| ff_cold_1v7_rchigh | ff, -40 C, 1.7 V, resistors and capacitors high | 0.0002447 |
| ff_cold_1v7_rclow | ff, -40 C, 1.7 V, resistors and capacitors low | 0.0002445 |
| ff_cold_1v9_rchigh | ff, -40 C, 1.9 V, resistors and capacitors high | 0.0002717 |
| ff_cold_1v9_rclow | ff, -40 C, 1.9 V, resistors and capacitors low | 0.0002712 |
| ff_hot_1v7_rchigh | ff, 105 C, 1.7 V, resistors and capacitors high | 1.482 |
| ff_hot_1v7_rclow | ff, 105 C, 1.7 V, resistors and capacitors low | 1.482 |
| ff_hot_1v9_rchigh | ff, 105 C, 1.9 V, resistors and capacitors high | 1.529 |
| ff_hot_1v9_rclow | ff, 105 C, 1.9 V, resistors and capacitors low | 1.528 |
| sf_cold_1v7 | sf, -40 C, 1.7 V | 0.0002075 |
| sf_cold_1v9 | sf, -40 C, 1.9 V | 0.0002328 |
| sf_hot_1v7 | sf, 105 C, 1.7 V | 0.01528 |
| sf_hot_1v9 | sf, 105 C, 1.9 V | 0.01571 |
| fs_cold_1v7 | fs, -40 C, 1.7 V | 0.0005352 |
| fs_cold_1v9 | fs, -40 C, 1.9 V | 0.0005746 |
| fs_hot_1v7 | fs, 105 C, 1.7 V | 4.662 |
| fs_hot_1v9 | fs, 105 C, 1.9 V | 4.803 |

## Failed runs

None.
