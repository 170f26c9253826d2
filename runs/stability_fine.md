Written by scripts/stability_fine.py (`make stability-fine`). Do not edit by hand.

# Stability on a 1 MHz grid

The output of the LNA is matched to 50 ohm by a tap on the drain tank in lna_load, a series capacitor Ca and a shunt capacitor Cb of 0.8 pF. Cb returns to its own ground pad vss_tap through a 1 nH bond (benches/package.spice), and the two are series resonant near 5.6 GHz. Rtap (3 ohm) in series with Cb damps that branch. Without it, tank codes 0 to 2 took mu below 1 between 6.92 and 7.50 GHz (doc/design_notes.rst).

In high gain (pin hg) the de-Q resistor Rdeq (1.6 kohm) is switched off the tank, which raises the tank's Q, and the fourth Rb arm raises the bias current. Both modes are swept here, and a point below is one corner, mode and tank code.

The sparam bench judges mu and mu' from 10 MHz to 20 GHz on a 10 MHz grid, so a dip narrower than that can lie between its points. The bench benches/sparam_fine.sp repeats its S-parameter sweep, with the same package, supply and 50 ohm ports, from 4 to 8 GHz in 1 MHz steps (4001 points). The 10 MHz points of the sparam bench in this range are every tenth point of that sweep, so the 10 MHz columns below are read from the same runs.

It was run at the five corners below with tank_code at 0, 4 and 7 and bias_code 4, each in normal mode (hg 0) and in high gain (hg 1), without mismatch samples, on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). The runs use the scratch configuration build/records/stability_fine/sparam_fine.toml, which the script writes with the library and cells of signoff/partrack_lna.toml and this bench alone, and which CI never reads. Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. mu and mu' (Edwards and Sinsky) are computed with measure.sparam from the S-parameters that each run wrote, and the lowest of each must agree with the figures that the bench's post logged. mu above 1 means unconditionally stable, and ✗ marks a value at or below 1.

| Corner | Conditions |
|---|---|
| tt | tt, 25 C, 1.8 V |
| ss_cold | ss, -40 C, 1.7 V, resistors and capacitors high |
| ff_hot | ff, 105 C, 1.9 V, resistors and capacitors low |
| ff_cold | ff, -40 C, 1.7 V, resistors and capacitors low |
| ff_hot_rchigh | ff, 105 C, 1.7 V, resistors and capacitors high |

## Findings

- The lowest mu of every point that ran is 1.079805, at 4.761 GHz (ff_cold, hg 1, tank_code 7).
- In normal mode (hg 0) the lowest mu is 1.085478, at 4.923 GHz (ff_cold, hg 0, tank_code 7).
- In high gain (hg 1) the lowest mu is 1.079805, at 4.761 GHz (ff_cold, hg 1, tank_code 7).
- The lowest mu' of every point that ran is 1.005249, at 8.000 GHz (ff_cold, hg 1, tank_code 0).
- In normal mode (hg 0) the lowest mu' is 1.006625, at 8.000 GHz (ss_cold, hg 0, tank_code 0).
- In high gain (hg 1) the lowest mu' is 1.005249, at 8.000 GHz (ff_cold, hg 1, tank_code 0).
- mu has 1 to 2 local minima from 4 to 8 GHz at a point.
- mu' has no local minimum from 4 to 8 GHz at any point and still falls at 8 GHz, so its lowest lies at the end of the sweep. Above 8 GHz it is judged by the 10 MHz grid of the sparam bench alone.
- No value of mu or mu' is at or below 1 on the 1 MHz grid, at any point that ran.
- The 1 MHz grid finds nothing that the 10 MHz grid misses. At each point the lowest mu and mu' lie at most 9e-07 below the lowest of the 10 MHz points, and no local minimum lies more than 0.001 below the 10 MHz points within 20 MHz of it.
- Between 5.2 and 5.85 GHz, mu has a local minimum at 2 of 30 points, the lowest 1.098198 at 5.297 GHz (ff_cold, hg 0, tank_code 0). Each is the lowest mu of its point from 4 to 8 GHz, not a separate dip.
- Between 5.2 and 5.85 GHz, mu' has no local minimum at any point that ran.
- Between 6.9 and 7.5 GHz, mu has a local minimum at 4 of 30 points, the lowest 1.126963 at 7.374 GHz (tt, hg 1, tank_code 0).
- Between 6.9 and 7.5 GHz, mu' has no local minimum at any point that ran.

## Lowest mu and mu' from 4 to 8 GHz

| Corner | hg | tank_code | Lowest mu (1 MHz grid) | at (GHz) | Lowest mu (10 MHz grid) | at (GHz) | Lowest mu' (1 MHz grid) | at (GHz) | Lowest mu' (10 MHz grid) | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 1.122660 | 5.036 | 1.122661 | 5.040 | 1.007088 | 8.000 | 1.007088 | 8.000 |
| tt | 0 | 4 | 1.115198 | 4.806 | 1.115199 | 4.810 | 1.008693 | 8.000 | 1.008693 | 8.000 |
| tt | 0 | 7 | 1.109430 | 4.679 | 1.109431 | 4.680 | 1.008302 | 8.000 | 1.008302 | 8.000 |
| tt | 1 | 0 | 1.121315 | 4.911 | 1.121315 | 4.910 | 1.005709 | 8.000 | 1.005709 | 8.000 |
| tt | 1 | 4 | 1.112324 | 4.690 | 1.112324 | 4.690 | 1.008260 | 8.000 | 1.008260 | 8.000 |
| tt | 1 | 7 | 1.105674 | 4.559 | 1.105674 | 4.560 | 1.007981 | 8.000 | 1.007981 | 8.000 |
| ss_cold | 0 | 0 | 1.137171 | 4.848 | 1.137171 | 4.850 | 1.006625 | 8.000 | 1.006625 | 8.000 |
| ss_cold | 0 | 4 | 1.129533 | 4.583 | 1.129533 | 4.580 | 1.008170 | 8.000 | 1.008170 | 8.000 |
| ss_cold | 0 | 7 | 1.123134 | 4.446 | 1.123135 | 4.450 | 1.007904 | 8.000 | 1.007904 | 8.000 |
| ss_cold | 1 | 0 | 1.136193 | 7.287 | 1.136193 | 7.290 | 1.005418 | 8.000 | 1.005418 | 8.000 |
| ss_cold | 1 | 4 | 1.127533 | 4.493 | 1.127533 | 4.490 | 1.007866 | 8.000 | 1.007866 | 8.000 |
| ss_cold | 1 | 7 | 1.120288 | 4.351 | 1.120288 | 4.350 | 1.007686 | 8.000 | 1.007686 | 8.000 |
| ff_hot | 0 | 0 | 1.111346 | 5.251 | 1.111346 | 5.250 | 1.007826 | 8.000 | 1.007826 | 8.000 |
| ff_hot | 0 | 4 | 1.104592 | 5.074 | 1.104593 | 5.070 | 1.009533 | 8.000 | 1.009533 | 8.000 |
| ff_hot | 0 | 7 | 1.099878 | 4.971 | 1.099878 | 4.970 | 1.009094 | 8.000 | 1.009094 | 8.000 |
| ff_hot | 1 | 0 | 1.108995 | 5.111 | 1.108995 | 5.110 | 1.006499 | 8.000 | 1.006499 | 8.000 |
| ff_hot | 1 | 4 | 1.100974 | 4.945 | 1.100974 | 4.950 | 1.008873 | 8.000 | 1.008873 | 8.000 |
| ff_hot | 1 | 7 | 1.095581 | 4.839 | 1.095582 | 4.840 | 1.008580 | 8.000 | 1.008580 | 8.000 |
| ff_cold | 0 | 0 | 1.098198 | 5.297 | 1.098198 | 5.300 | 1.007082 | 8.000 | 1.007082 | 8.000 |
| ff_cold | 0 | 4 | 1.090971 | 5.060 | 1.090971 | 5.060 | 1.009086 | 8.000 | 1.009086 | 8.000 |
| ff_cold | 0 | 7 | 1.085478 | 4.923 | 1.085478 | 4.920 | 1.008508 | 8.000 | 1.008508 | 8.000 |
| ff_cold | 1 | 0 | 1.093052 | 7.593 | 1.093053 | 7.590 | 1.005249 | 8.000 | 1.005249 | 8.000 |
| ff_cold | 1 | 4 | 1.086487 | 4.902 | 1.086488 | 4.900 | 1.008393 | 8.000 | 1.008393 | 8.000 |
| ff_cold | 1 | 7 | 1.079805 | 4.761 | 1.079805 | 4.760 | 1.008007 | 8.000 | 1.008007 | 8.000 |
| ff_hot_rchigh | 0 | 0 | 1.156388 | 4.826 | 1.156388 | 4.830 | 1.007352 | 8.000 | 1.007352 | 8.000 |
| ff_hot_rchigh | 0 | 4 | 1.148540 | 4.608 | 1.148540 | 4.610 | 1.009412 | 8.000 | 1.009412 | 8.000 |
| ff_hot_rchigh | 0 | 7 | 1.142264 | 4.492 | 1.142264 | 4.490 | 1.008990 | 8.000 | 1.008990 | 8.000 |
| ff_hot_rchigh | 1 | 0 | 1.155737 | 4.731 | 1.155738 | 4.730 | 1.006183 | 8.000 | 1.006183 | 8.000 |
| ff_hot_rchigh | 1 | 4 | 1.146898 | 4.532 | 1.146898 | 4.530 | 1.009101 | 8.000 | 1.009101 | 8.000 |
| ff_hot_rchigh | 1 | 7 | 1.140006 | 4.414 | 1.140007 | 4.410 | 1.008738 | 8.000 | 1.008738 | 8.000 |

## Near the tap's resonance (5.2 to 5.85 GHz)

Local minima are points of the 1 MHz grid inside the window that lie below the point before them and not above the point after. The lowest value in the window can lie at its edge.

| Corner | hg | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | none | none | 1.123177 at 5.200 GHz | 1.030194 at 5.850 GHz |
| tt | 0 | 4 | none | none | 1.118931 at 5.200 GHz | 1.029357 at 5.850 GHz |
| tt | 0 | 7 | none | none | 1.116221 at 5.200 GHz | 1.028788 at 5.850 GHz |
| tt | 1 | 0 | none | none | 1.122723 at 5.200 GHz | 1.031109 at 5.850 GHz |
| tt | 1 | 4 | none | none | 1.118390 at 5.200 GHz | 1.030108 at 5.850 GHz |
| tt | 1 | 7 | none | none | 1.115651 at 5.200 GHz | 1.029434 at 5.850 GHz |
| ss_cold | 0 | 0 | none | none | 1.139236 at 5.200 GHz | 1.028789 at 5.850 GHz |
| ss_cold | 0 | 4 | none | none | 1.138667 at 5.200 GHz | 1.027870 at 5.850 GHz |
| ss_cold | 0 | 7 | none | none | 1.138215 at 5.200 GHz | 1.027263 at 5.850 GHz |
| ss_cold | 1 | 0 | none | none | 1.139471 at 5.200 GHz | 1.029816 at 5.850 GHz |
| ss_cold | 1 | 4 | none | none | 1.138891 at 5.200 GHz | 1.028689 at 5.850 GHz |
| ss_cold | 1 | 7 | none | none | 1.138432 at 5.200 GHz | 1.027955 at 5.850 GHz |
| ff_hot | 0 | 0 | 1.111346 at 5.251 GHz | none | 1.111346 at 5.251 GHz | 1.031855 at 5.850 GHz |
| ff_hot | 0 | 4 | none | none | 1.105001 at 5.200 GHz | 1.031032 at 5.850 GHz |
| ff_hot | 0 | 7 | none | none | 1.101212 at 5.200 GHz | 1.030477 at 5.850 GHz |
| ff_hot | 1 | 0 | none | none | 1.109143 at 5.200 GHz | 1.032031 at 5.850 GHz |
| ff_hot | 1 | 4 | none | none | 1.102633 at 5.200 GHz | 1.031101 at 5.850 GHz |
| ff_hot | 1 | 7 | none | none | 1.098869 at 5.200 GHz | 1.030479 at 5.850 GHz |
| ff_cold | 0 | 0 | 1.098198 at 5.297 GHz | none | 1.098198 at 5.297 GHz | 1.032658 at 5.850 GHz |
| ff_cold | 0 | 4 | none | none | 1.091458 at 5.200 GHz | 1.031711 at 5.850 GHz |
| ff_cold | 0 | 7 | none | none | 1.087377 at 5.200 GHz | 1.031067 at 5.850 GHz |
| ff_cold | 1 | 0 | none | none | 1.095874 at 5.200 GHz | 1.033668 at 5.850 GHz |
| ff_cold | 1 | 4 | none | none | 1.088743 at 5.200 GHz | 1.032537 at 5.850 GHz |
| ff_cold | 1 | 7 | none | none | 1.084678 at 5.200 GHz | 1.031775 at 5.850 GHz |
| ff_hot_rchigh | 0 | 0 | none | none | 1.158842 at 5.200 GHz | 1.029143 at 5.850 GHz |
| ff_hot_rchigh | 0 | 4 | none | none | 1.157893 at 5.200 GHz | 1.028255 at 5.850 GHz |
| ff_hot_rchigh | 0 | 7 | none | none | 1.157173 at 5.200 GHz | 1.027679 at 5.850 GHz |
| ff_hot_rchigh | 1 | 0 | none | none | 1.159111 at 5.200 GHz | 1.029944 at 5.850 GHz |
| ff_hot_rchigh | 1 | 4 | none | none | 1.158150 at 5.200 GHz | 1.028907 at 5.850 GHz |
| ff_hot_rchigh | 1 | 7 | none | none | 1.157422 at 5.200 GHz | 1.028239 at 5.850 GHz |

## Near the former dip (6.9 to 7.5 GHz)

Local minima and lowest values as above.

| Corner | hg | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | none | none | 1.147093 at 6.900 GHz | 1.010699 at 7.500 GHz |
| tt | 0 | 4 | none | none | 1.221299 at 6.900 GHz | 1.011377 at 7.500 GHz |
| tt | 0 | 7 | none | none | 1.321411 at 6.900 GHz | 1.011904 at 7.500 GHz |
| tt | 1 | 0 | 1.126963 at 7.374 GHz | none | 1.126963 at 7.374 GHz | 1.008975 at 7.500 GHz |
| tt | 1 | 4 | none | none | 1.206260 at 6.900 GHz | 1.010586 at 7.500 GHz |
| tt | 1 | 7 | none | none | 1.306583 at 6.900 GHz | 1.011497 at 7.500 GHz |
| ss_cold | 0 | 0 | none | none | 1.161568 at 6.900 GHz | 1.009826 at 7.500 GHz |
| ss_cold | 0 | 4 | none | none | 1.323303 at 6.900 GHz | 1.011081 at 7.500 GHz |
| ss_cold | 0 | 7 | none | none | 1.617318 at 6.900 GHz | 1.011076 at 7.500 GHz |
| ss_cold | 1 | 0 | 1.136193 at 7.287 GHz | none | 1.136193 at 7.287 GHz | 1.007926 at 7.500 GHz |
| ss_cold | 1 | 4 | none | none | 1.298133 at 6.900 GHz | 1.010490 at 7.500 GHz |
| ss_cold | 1 | 7 | none | none | 1.593240 at 6.900 GHz | 1.010781 at 7.500 GHz |
| ff_hot | 0 | 0 | none | none | 1.137945 at 6.900 GHz | 1.011955 at 7.500 GHz |
| ff_hot | 0 | 4 | none | none | 1.171755 at 6.900 GHz | 1.012034 at 7.500 GHz |
| ff_hot | 0 | 7 | none | none | 1.206232 at 6.900 GHz | 1.012466 at 7.500 GHz |
| ff_hot | 1 | 0 | 1.131654 at 7.257 GHz | none | 1.131654 at 7.257 GHz | 1.010560 at 7.500 GHz |
| ff_hot | 1 | 4 | none | none | 1.166138 at 6.900 GHz | 1.011104 at 7.500 GHz |
| ff_hot | 1 | 7 | none | none | 1.201361 at 6.900 GHz | 1.011794 at 7.500 GHz |
| ff_cold | 0 | 0 | none | none | 1.117266 at 6.900 GHz | 1.011063 at 7.500 GHz |
| ff_cold | 0 | 4 | none | none | 1.142640 at 6.900 GHz | 1.011120 at 7.500 GHz |
| ff_cold | 0 | 7 | none | none | 1.171605 at 6.900 GHz | 1.011797 at 7.500 GHz |
| ff_cold | 1 | 0 | none | none | 1.093949 at 7.500 GHz | 1.009268 at 7.500 GHz |
| ff_cold | 1 | 4 | none | none | 1.133257 at 6.900 GHz | 1.009997 at 7.500 GHz |
| ff_cold | 1 | 7 | none | none | 1.162206 at 6.900 GHz | 1.011124 at 7.500 GHz |
| ff_hot_rchigh | 0 | 0 | none | none | 1.187793 at 6.900 GHz | 1.011179 at 7.500 GHz |
| ff_hot_rchigh | 0 | 4 | none | none | 1.363223 at 6.900 GHz | 1.012215 at 7.500 GHz |
| ff_hot_rchigh | 0 | 7 | none | none | 1.627733 at 6.900 GHz | 1.012555 at 7.500 GHz |
| ff_hot_rchigh | 1 | 0 | 1.168828 at 7.293 GHz | none | 1.168828 at 7.293 GHz | 1.009764 at 7.500 GHz |
| ff_hot_rchigh | 1 | 4 | none | none | 1.345377 at 6.900 GHz | 1.011700 at 7.500 GHz |
| ff_hot_rchigh | 1 | 7 | none | none | 1.613983 at 6.900 GHz | 1.012269 at 7.500 GHz |

## Failed runs

None.
