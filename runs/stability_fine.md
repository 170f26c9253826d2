Written by scripts/stability_fine.py (`make stability-fine`). Do not edit by hand.

# Stability on a 1 MHz grid

The output of the LNA is matched to 50 ohm by a tap on the drain tank in lna_load, a series capacitor Ca and a shunt capacitor Cb of 0.8 pF. Cb returns to its own ground pad vss_tap through a 1 nH bond (benches/package.spice), and the two are series resonant near 5.6 GHz. Rtap (3 ohm) in series with Cb damps that branch. Without it, tank codes 0 to 2 took mu below 1 between 6.92 and 7.50 GHz (doc/design_notes.rst).

The sparam bench judges mu and mu' from 10 MHz to 20 GHz on a 10 MHz grid, so a dip narrower than that can lie between its points. The bench benches/sparam_fine.sp repeats its S-parameter sweep, with the same package, supply and 50 ohm ports, from 4 to 8 GHz in 1 MHz steps (4001 points). The 10 MHz points of the sparam bench in this range are every tenth point of that sweep, so the 10 MHz columns below are read from the same runs.

It was run at the five corners below with tank_code at 0, 4 and 7 and bias_code 4, without mismatch samples, on revision 5de51c7-dirty of the project, copied at the start of the record (files fingerprint 839782f890e3). The runs use the scratch configuration build/records/stability_fine/sparam_fine.toml, which the script writes with the library and cells of signoff/partrack_lna.toml and this bench alone, and which CI never reads. Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. mu and mu' (Edwards and Sinsky) are computed with measure.sparam from the S-parameters that each run wrote, and the lowest of each must agree with the figures that the bench's post logged. mu above 1 means unconditionally stable, and ✗ marks a value at or below 1.

| Corner | Conditions |
|---|---|
| tt | tt, 25 C, 1.8 V |
| ss_cold | ss, -40 C, 1.7 V, resistors and capacitors high |
| ff_hot | ff, 105 C, 1.9 V, resistors and capacitors low |
| ff_cold | ff, -40 C, 1.7 V, resistors and capacitors low |
| ff_hot_rchigh | ff, 105 C, 1.7 V, resistors and capacitors high |

## Findings

- The lowest mu of every corner and code that ran is 1.085880, at 4.938 GHz (ff_cold, tank_code 7).
- The lowest mu' of every corner and code that ran is 1.006257, at 8.000 GHz (ff_cold, tank_code 0).
- At every corner and code mu has exactly one local minimum from 4 to 8 GHz, its lowest, between 4.454 and 5.322 GHz.
- mu' has no local minimum from 4 to 8 GHz at any corner or code and still falls at 8 GHz, so its lowest lies at the end of the sweep. Above 8 GHz it is judged by the 10 MHz grid of the sparam bench alone.
- No value of mu or mu' is at or below 1 on the 1 MHz grid, at any corner or code that ran.
- The 1 MHz grid finds nothing that the 10 MHz grid misses. At each corner and code the lowest mu and mu' lie at most 4.6e-07 below the lowest of the 10 MHz points, and no local minimum lies more than 0.001 below the 10 MHz points within 20 MHz of it.
- Between 5.2 and 5.85 GHz, mu has a local minimum at 2 of 15 corners and codes, the lowest 1.098483 at 5.322 GHz (ff_cold, tank_code 0). Each is the lowest mu of its corner and code from 4 to 8 GHz, not a separate dip.
- Between 5.2 and 5.85 GHz, mu' has no local minimum at any corner or code that ran.
- Between 6.9 and 7.5 GHz, mu has no local minimum at any corner or code that ran.
- Between 6.9 and 7.5 GHz, mu' has no local minimum at any corner or code that ran.

## Lowest mu and mu' from 4 to 8 GHz

| Corner | tank_code | Lowest mu (1 MHz grid) | at (GHz) | Lowest mu (10 MHz grid) | at (GHz) | Lowest mu' (1 MHz grid) | at (GHz) | Lowest mu' (10 MHz grid) | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.122890 | 5.052 | 1.122890 | 5.050 | 1.006698 | 8.000 | 1.006698 | 8.000 |
| tt | 4 | 1.115504 | 4.817 | 1.115504 | 4.820 | 1.007661 | 8.000 | 1.007661 | 8.000 |
| tt | 7 | 1.109834 | 4.687 | 1.109834 | 4.690 | 1.007355 | 8.000 | 1.007355 | 8.000 |
| ss_cold | 0 | 1.137366 | 4.863 | 1.137366 | 4.860 | 1.006316 | 8.000 | 1.006316 | 8.000 |
| ss_cold | 4 | 1.129802 | 4.593 | 1.129802 | 4.590 | 1.007252 | 8.000 | 1.007252 | 8.000 |
| ss_cold | 7 | 1.123497 | 4.454 | 1.123497 | 4.450 | 1.007036 | 8.000 | 1.007036 | 8.000 |
| ff_hot | 0 | 1.111794 | 5.280 | 1.111794 | 5.280 | 1.006887 | 8.000 | 1.006887 | 8.000 |
| ff_hot | 4 | 1.105223 | 5.102 | 1.105223 | 5.100 | 1.007983 | 8.000 | 1.007983 | 8.000 |
| ff_hot | 7 | 1.100580 | 4.996 | 1.100580 | 5.000 | 1.007678 | 8.000 | 1.007678 | 8.000 |
| ff_cold | 0 | 1.098483 | 5.322 | 1.098483 | 5.320 | 1.006257 | 8.000 | 1.006257 | 8.000 |
| ff_cold | 4 | 1.091330 | 5.079 | 1.091330 | 5.080 | 1.007577 | 8.000 | 1.007577 | 8.000 |
| ff_cold | 7 | 1.085880 | 4.938 | 1.085880 | 4.940 | 1.007198 | 8.000 | 1.007198 | 8.000 |
| ff_hot_rchigh | 0 | 1.156587 | 4.846 | 1.156587 | 4.850 | 1.006560 | 8.000 | 1.006560 | 8.000 |
| ff_hot_rchigh | 4 | 1.148794 | 4.621 | 1.148794 | 4.620 | 1.008005 | 8.000 | 1.008005 | 8.000 |
| ff_hot_rchigh | 7 | 1.142549 | 4.503 | 1.142549 | 4.500 | 1.007720 | 8.000 | 1.007720 | 8.000 |

## Near the tap's resonance (5.2 to 5.85 GHz)

Local minima are points of the 1 MHz grid inside the window that lie below the point before them and not above the point after. The lowest value in the window can lie at its edge.

| Corner | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|
| tt | 0 | none | none | 1.123325 at 5.200 GHz | 1.028512 at 5.850 GHz |
| tt | 4 | none | none | 1.119047 at 5.200 GHz | 1.027617 at 5.850 GHz |
| tt | 7 | none | none | 1.116374 at 5.200 GHz | 1.027031 at 5.850 GHz |
| ss_cold | 0 | none | none | 1.139328 at 5.200 GHz | 1.027202 at 5.850 GHz |
| ss_cold | 4 | none | none | 1.138721 at 5.200 GHz | 1.026243 at 5.850 GHz |
| ss_cold | 7 | none | none | 1.138257 at 5.200 GHz | 1.025636 at 5.850 GHz |
| ff_hot | 0 | 1.111794 at 5.280 GHz | none | 1.111794 at 5.280 GHz | 1.027841 at 5.850 GHz |
| ff_hot | 4 | none | none | 1.105472 at 5.200 GHz | 1.027036 at 5.850 GHz |
| ff_hot | 7 | none | none | 1.101646 at 5.200 GHz | 1.026506 at 5.850 GHz |
| ff_cold | 0 | 1.098483 at 5.322 GHz | none | 1.098483 at 5.322 GHz | 1.028937 at 5.850 GHz |
| ff_cold | 4 | none | none | 1.091700 at 5.200 GHz | 1.027933 at 5.850 GHz |
| ff_cold | 7 | none | none | 1.087602 at 5.200 GHz | 1.027276 at 5.850 GHz |
| ff_hot_rchigh | 0 | none | none | 1.158925 at 5.200 GHz | 1.026238 at 5.850 GHz |
| ff_hot_rchigh | 4 | none | none | 1.157961 at 5.200 GHz | 1.025354 at 5.850 GHz |
| ff_hot_rchigh | 7 | none | none | 1.157245 at 5.200 GHz | 1.024801 at 5.850 GHz |

## Near the former dip (6.9 to 7.5 GHz)

Local minima and lowest values as above.

| Corner | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|
| tt | 0 | none | none | 1.152713 at 6.900 GHz | 1.009611 at 7.500 GHz |
| tt | 4 | none | none | 1.228376 at 6.900 GHz | 1.010279 at 7.500 GHz |
| tt | 7 | none | none | 1.323581 at 6.900 GHz | 1.010522 at 7.500 GHz |
| ss_cold | 0 | none | none | 1.170219 at 6.900 GHz | 1.009049 at 7.500 GHz |
| ss_cold | 4 | none | none | 1.333878 at 6.900 GHz | 1.010037 at 7.500 GHz |
| ss_cold | 7 | none | none | 1.607329 at 6.900 GHz | 1.009870 at 7.500 GHz |
| ff_hot | 0 | none | none | 1.141756 at 6.900 GHz | 1.009906 at 7.500 GHz |
| ff_hot | 4 | none | none | 1.175662 at 6.900 GHz | 1.010102 at 7.500 GHz |
| ff_hot | 7 | none | none | 1.208832 at 6.900 GHz | 1.010511 at 7.500 GHz |
| ff_cold | 0 | none | none | 1.120692 at 6.900 GHz | 1.009018 at 7.500 GHz |
| ff_cold | 4 | none | none | 1.147026 at 6.900 GHz | 1.009294 at 7.500 GHz |
| ff_cold | 7 | none | none | 1.175475 at 6.900 GHz | 1.009937 at 7.500 GHz |
| ff_hot_rchigh | 0 | none | none | 1.194950 at 6.900 GHz | 1.009486 at 7.500 GHz |
| ff_hot_rchigh | 4 | none | none | 1.368435 at 6.900 GHz | 1.010480 at 7.500 GHz |
| ff_hot_rchigh | 7 | none | none | 1.614724 at 6.900 GHz | 1.010663 at 7.500 GHz |

## Failed runs

None.
