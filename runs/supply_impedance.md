Written by scripts/record_tables.py (`make supply-impedance`) from the values that signoff sim wrote. Do not edit by hand.

# Supply impedance at the chip

benches/supply_impedance.sp drives 1 A of AC current from the chip's vss into its vdd with the whole LNA, its supply bonds and 50 ohm ports in place and the board's supply an AC short, from 1 MHz to 20 GHz at 100 points a decade. The voltage between the two nodes is the impedance in ohm. The 60 pF of decoupling and the 1 nH bonds form one parallel resonance, whose peak is a point of the sweep.

The runs were made on revision b2e766a by `make supply-impedance`, which ran:

    signoff sim runs/records.toml supply_impedance --corner tt,ss_cold,ff_hot,ff_cold,ff_hot_rchigh --samples 0 -j 3 --out build/records/supply-impedance/supply_impedance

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

| Point | z_peak_ohm | f_peak_mhz | z_1mhz_ohm | z_10mhz_ohm | z_100mhz_ohm | z_1ghz_ohm | z_2g44_ohm | z_5ghz_ohm |
|---|---|---|---|---|---|---|---|---|
| tt | 15.54563 | 631.9325 | 0.2004637 | 0.2363443 | 1.334654 | 8.716214 | 2.788267 | 1.364596 |
| ss_cold | 16.14889 | 617.5446 | 0.2004543 | 0.2363633 | 1.338972 | 8.236811 | 2.558808 | 1.23635 |
| ff_hot | 15.38833 | 631.9325 | 0.2004656 | 0.2363091 | 1.329367 | 9.171907 | 3.044428 | 1.507405 |
| ff_cold | 14.81435 | 603.4842 | 0.2004896 | 0.2363292 | 1.330377 | 8.493406 | 3.001863 | 1.506135 |
| ff_hot_rchigh | 17.51254 | 631.9325 | 0.2004312 | 0.2363399 | 1.336752 | 8.646047 | 2.584023 | 1.238496 |

Range over the points of normal mode:

| Figure | Lowest | Highest | Judged by |
|---|---|---|---|
| supply_impedance.z_peak_ohm | 14.81435 (ff_cold) | 17.51254 (ff_hot_rchigh) | no row |
| supply_impedance.f_peak_mhz | 603.4842 (ff_cold) | 631.9325 (tt) | no row |
| supply_impedance.z_1mhz_ohm | 0.2004312 (ff_hot_rchigh) | 0.2004896 (ff_cold) | no row |
| supply_impedance.z_10mhz_ohm | 0.2363091 (ff_hot) | 0.2363633 (ss_cold) | no row |
| supply_impedance.z_100mhz_ohm | 1.329367 (ff_hot) | 1.338972 (ss_cold) | no row |
| supply_impedance.z_1ghz_ohm | 8.236811 (ss_cold) | 9.171907 (ff_hot) | no row |
| supply_impedance.z_2g44_ohm | 2.558808 (ss_cold) | 3.044428 (ff_hot) | no row |
| supply_impedance.z_5ghz_ohm | 1.23635 (ss_cold) | 1.507405 (ff_hot) | no row |

## Misses

None.

## Failed runs

None.
