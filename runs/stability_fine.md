Written by scripts/stability_fine.py (`make stability-fine`). Do not edit by hand.

# Stability on a 1 MHz grid

The output of the LNA is matched to 50 ohm by a tap on the drain tank in lna_load, a series capacitor Ca and a shunt capacitor Cb of 0.4 pF. Cb returns to its own ground pad vss_tap through a 1 nH bond (benches/package.spice), and the two are series resonant near 8 GHz. Rtap (about 10 ohm) in series with Cb damps that branch. At 3 ohm mu' fell to 0.99 near 5 GHz at ff_cold in high gain (doc/design_notes.rst).

In high gain (pin hg) the de-Q resistor Rdeq (1.2 kohm) is switched off the tank, which raises the tank's Q, and the fourth Rb arm raises the bias current. Both modes are swept here, and a point below is one corner, mode and tank code.

The sparam bench judges mu and mu' from 10 MHz to 20 GHz on a 10 MHz grid, so a dip narrower than that can lie between its points. The bench benches/sparam_fine.sp repeats its S-parameter sweep, with the same package, supply and 50 ohm ports, from 4 to 8 GHz in 1 MHz steps (4001 points). The 10 MHz points of the sparam bench in this range are every tenth point of that sweep, so the 10 MHz columns below are read from the same runs.

It was run at the five corners below with tank_code at 0, 4 and 7 and bias_code 4, each in normal mode (hg 0) and in high gain (hg 1), without mismatch samples, on revision 8392c82 of the project, copied at the start of the record (files fingerprint 705af1af60ea). The runs use the scratch configuration build/records/stability_fine/sparam_fine.toml, which the script writes with the library and cells of signoff/partrack_lna.toml and this bench alone, and which CI never reads. Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. mu and mu' (Edwards and Sinsky) are computed with measure.sparam from the S-parameters that each run wrote, and the lowest of each must agree with the figures that the bench's post logged. mu above 1 means unconditionally stable, and ✗ marks a value at or below 1.

| Corner | Conditions |
|---|---|
| tt | tt, 25 C, 1.8 V |
| ss_cold | ss, -40 C, 1.7 V, resistors and capacitors high |
| ff_hot | ff, 105 C, 1.9 V, resistors and capacitors low |
| ff_cold | ff, -40 C, 1.7 V, resistors and capacitors low |
| ff_hot_rchigh | ff, 105 C, 1.7 V, resistors and capacitors high |

## Findings

- The lowest mu of every point that ran is 1.052092, at 4.554 GHz (ff_cold, hg 1, tank_code 7).
- In normal mode (hg 0) the lowest mu is 1.079660, at 4.785 GHz (ff_cold, hg 0, tank_code 7).
- In high gain (hg 1) the lowest mu is 1.052092, at 4.554 GHz (ff_cold, hg 1, tank_code 7).
- The lowest mu' of every point that ran is 1.006754, at 8.000 GHz (ss_cold, hg 1, tank_code 7).
- In normal mode (hg 0) the lowest mu' is 1.006893, at 8.000 GHz (ss_cold, hg 0, tank_code 7).
- In high gain (hg 1) the lowest mu' is 1.006754, at 8.000 GHz (ss_cold, hg 1, tank_code 7).
- At every point mu has exactly one local minimum from 4 to 8 GHz, its lowest, between 4.034 and 4.924 GHz.
- mu' has no local minimum from 4 to 8 GHz at any point and still falls at 8 GHz, so its lowest lies at the end of the sweep. Above 8 GHz it is judged by the 10 MHz grid of the sparam bench alone.
- No value of mu or mu' is at or below 1 on the 1 MHz grid, at any point that ran.
- The 1 MHz grid finds nothing that the 10 MHz grid misses. At each point the lowest mu and mu' lie at most 1.3e-06 below the lowest of the 10 MHz points, and no local minimum lies more than 0.001 below the 10 MHz points within 20 MHz of it.
- Between 5.2 and 5.85 GHz, mu has no local minimum at any point that ran.
- Between 5.2 and 5.85 GHz, mu' has no local minimum at any point that ran.
- Between 6.9 and 7.5 GHz, mu has no local minimum at any point that ran.
- Between 6.9 and 7.5 GHz, mu' has no local minimum at any point that ran.

## Lowest mu and mu' from 4 to 8 GHz

| Corner | hg | tank_code | Lowest mu (1 MHz grid) | at (GHz) | Lowest mu (10 MHz grid) | at (GHz) | Lowest mu' (1 MHz grid) | at (GHz) | Lowest mu' (10 MHz grid) | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 1.139745 | 4.586 | 1.139746 | 4.590 | 1.007840 | 8.000 | 1.007840 | 8.000 |
| tt | 0 | 4 | 1.130812 | 4.501 | 1.130812 | 4.500 | 1.007565 | 8.000 | 1.007565 | 8.000 |
| tt | 0 | 7 | 1.125348 | 4.444 | 1.125349 | 4.440 | 1.007397 | 8.000 | 1.007397 | 8.000 |
| tt | 1 | 0 | 1.112351 | 4.391 | 1.112351 | 4.390 | 1.007553 | 8.000 | 1.007553 | 8.000 |
| tt | 1 | 4 | 1.104700 | 4.308 | 1.104701 | 4.310 | 1.007312 | 8.000 | 1.007312 | 8.000 |
| tt | 1 | 7 | 1.100077 | 4.254 | 1.100077 | 4.250 | 1.007165 | 8.000 | 1.007165 | 8.000 |
| ss_cold | 0 | 0 | 1.183260 | 4.347 | 1.183261 | 4.350 | 1.007365 | 8.000 | 1.007365 | 8.000 |
| ss_cold | 0 | 4 | 1.169570 | 4.255 | 1.169571 | 4.250 | 1.007066 | 8.000 | 1.007066 | 8.000 |
| ss_cold | 0 | 7 | 1.161289 | 4.193 | 1.161289 | 4.190 | 1.006893 | 8.000 | 1.006893 | 8.000 |
| ss_cold | 1 | 0 | 1.156945 | 4.183 | 1.156945 | 4.180 | 1.007169 | 8.000 | 1.007169 | 8.000 |
| ss_cold | 1 | 4 | 1.144633 | 4.093 | 1.144633 | 4.090 | 1.006905 | 8.000 | 1.006905 | 8.000 |
| ss_cold | 1 | 7 | 1.137256 | 4.034 | 1.137256 | 4.030 | 1.006754 | 8.000 | 1.006754 | 8.000 |
| ff_hot | 0 | 0 | 1.105881 | 4.850 | 1.105881 | 4.850 | 1.008207 | 8.000 | 1.008207 | 8.000 |
| ff_hot | 0 | 4 | 1.100808 | 4.774 | 1.100809 | 4.770 | 1.007997 | 8.000 | 1.007997 | 8.000 |
| ff_hot | 0 | 7 | 1.097701 | 4.723 | 1.097702 | 4.720 | 1.007865 | 8.000 | 1.007865 | 8.000 |
| ff_hot | 1 | 0 | 1.080240 | 4.644 | 1.080241 | 4.640 | 1.007796 | 8.000 | 1.007796 | 8.000 |
| ff_hot | 1 | 4 | 1.076211 | 4.572 | 1.076211 | 4.570 | 1.007619 | 8.000 | 1.007619 | 8.000 |
| ff_hot | 1 | 7 | 1.073780 | 4.523 | 1.073781 | 4.520 | 1.007508 | 8.000 | 1.007508 | 8.000 |
| ff_cold | 0 | 0 | 1.088771 | 4.924 | 1.088772 | 4.920 | 1.008123 | 8.000 | 1.008123 | 8.000 |
| ff_cold | 0 | 4 | 1.083106 | 4.841 | 1.083106 | 4.840 | 1.007891 | 8.000 | 1.007891 | 8.000 |
| ff_cold | 0 | 7 | 1.079660 | 4.785 | 1.079661 | 4.790 | 1.007746 | 8.000 | 1.007746 | 8.000 |
| ff_cold | 1 | 0 | 1.059204 | 4.687 | 1.059205 | 4.690 | 1.007753 | 8.000 | 1.007753 | 8.000 |
| ff_cold | 1 | 4 | 1.054749 | 4.607 | 1.054749 | 4.610 | 1.007551 | 8.000 | 1.007551 | 8.000 |
| ff_cold | 1 | 7 | 1.052092 | 4.554 | 1.052093 | 4.550 | 1.007425 | 8.000 | 1.007425 | 8.000 |
| ff_hot_rchigh | 0 | 0 | 1.212228 | 4.315 | 1.212229 | 4.310 | 1.007885 | 8.000 | 1.007885 | 8.000 |
| ff_hot_rchigh | 0 | 4 | 1.197793 | 4.228 | 1.197793 | 4.230 | 1.007564 | 8.000 | 1.007564 | 8.000 |
| ff_hot_rchigh | 0 | 7 | 1.188999 | 4.169 | 1.188999 | 4.170 | 1.007377 | 8.000 | 1.007377 | 8.000 |
| ff_hot_rchigh | 1 | 0 | 1.188224 | 4.181 | 1.188224 | 4.180 | 1.007627 | 8.000 | 1.007627 | 8.000 |
| ff_hot_rchigh | 1 | 4 | 1.175136 | 4.096 | 1.175137 | 4.100 | 1.007348 | 8.000 | 1.007348 | 8.000 |
| ff_hot_rchigh | 1 | 7 | 1.167213 | 4.038 | 1.167213 | 4.040 | 1.007186 | 8.000 | 1.007186 | 8.000 |

## Near the tap's resonance (5.2 to 5.85 GHz)

Local minima are points of the 1 MHz grid inside the window that lie below the point before them and not above the point after. The lowest value in the window can lie at its edge.

| Corner | hg | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | none | none | 1.153005 at 5.200 GHz | 1.026955 at 5.850 GHz |
| tt | 0 | 4 | none | none | 1.146836 at 5.200 GHz | 1.026661 at 5.850 GHz |
| tt | 0 | 7 | none | none | 1.143263 at 5.200 GHz | 1.026479 at 5.850 GHz |
| tt | 1 | 0 | none | none | 1.134879 at 5.200 GHz | 1.027678 at 5.850 GHz |
| tt | 1 | 4 | none | none | 1.130286 at 5.200 GHz | 1.027338 at 5.850 GHz |
| tt | 1 | 7 | none | none | 1.127700 at 5.200 GHz | 1.027131 at 5.850 GHz |
| ss_cold | 0 | 0 | none | none | 1.212792 at 5.200 GHz | 1.026593 at 5.850 GHz |
| ss_cold | 0 | 4 | none | none | 1.202942 at 5.200 GHz | 1.026267 at 5.850 GHz |
| ss_cold | 0 | 7 | none | none | 1.197154 at 5.200 GHz | 1.026061 at 5.850 GHz |
| ss_cold | 1 | 0 | none | none | 1.198068 at 5.200 GHz | 1.027804 at 5.850 GHz |
| ss_cold | 1 | 4 | none | none | 1.189611 at 5.200 GHz | 1.027411 at 5.850 GHz |
| ss_cold | 1 | 7 | none | none | 1.184697 at 5.200 GHz | 1.027165 at 5.850 GHz |
| ff_hot | 0 | 0 | none | none | 1.109701 at 5.200 GHz | 1.027143 at 5.850 GHz |
| ff_hot | 0 | 4 | none | none | 1.106156 at 5.200 GHz | 1.026901 at 5.850 GHz |
| ff_hot | 0 | 7 | none | none | 1.104167 at 5.200 GHz | 1.026759 at 5.850 GHz |
| ff_hot | 1 | 0 | none | none | 1.089585 at 5.200 GHz | 1.026889 at 5.850 GHz |
| ff_hot | 1 | 4 | none | none | 1.087574 at 5.200 GHz | 1.026640 at 5.850 GHz |
| ff_hot | 1 | 7 | none | none | 1.086545 at 5.200 GHz | 1.026497 at 5.850 GHz |
| ff_cold | 0 | 0 | none | none | 1.091100 at 5.200 GHz | 1.026770 at 5.850 GHz |
| ff_cold | 0 | 4 | none | none | 1.086849 at 5.200 GHz | 1.026487 at 5.850 GHz |
| ff_cold | 0 | 7 | none | none | 1.084480 at 5.200 GHz | 1.026326 at 5.850 GHz |
| ff_cold | 1 | 0 | none | none | 1.067149 at 5.200 GHz | 1.026662 at 5.850 GHz |
| ff_cold | 1 | 4 | none | none | 1.064820 at 5.200 GHz | 1.026369 at 5.850 GHz |
| ff_cold | 1 | 7 | none | none | 1.063651 at 5.200 GHz | 1.026212 at 5.850 GHz |
| ff_hot_rchigh | 0 | 0 | none | none | 1.246896 at 5.200 GHz | 1.027075 at 5.850 GHz |
| ff_hot_rchigh | 0 | 4 | none | none | 1.236223 at 5.200 GHz | 1.026746 at 5.850 GHz |
| ff_hot_rchigh | 0 | 7 | none | none | 1.229882 at 5.200 GHz | 1.026538 at 5.850 GHz |
| ff_hot_rchigh | 1 | 0 | none | none | 1.233091 at 5.200 GHz | 1.028034 at 5.850 GHz |
| ff_hot_rchigh | 1 | 4 | none | none | 1.223718 at 5.200 GHz | 1.027650 at 5.850 GHz |
| ff_hot_rchigh | 1 | 7 | none | none | 1.218191 at 5.200 GHz | 1.027408 at 5.850 GHz |

## Near the former dip (6.9 to 7.5 GHz)

Local minima and lowest values as above.

| Corner | hg | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | none | none | 1.295430 at 6.900 GHz | 1.011673 at 7.500 GHz |
| tt | 0 | 4 | none | none | 1.287786 at 6.900 GHz | 1.011320 at 7.500 GHz |
| tt | 0 | 7 | none | none | 1.282980 at 6.900 GHz | 1.011088 at 7.500 GHz |
| tt | 1 | 0 | none | none | 1.290347 at 6.900 GHz | 1.011333 at 7.500 GHz |
| tt | 1 | 4 | none | none | 1.283310 at 6.900 GHz | 1.010989 at 7.500 GHz |
| tt | 1 | 7 | none | none | 1.278903 at 6.900 GHz | 1.010764 at 7.500 GHz |
| ss_cold | 0 | 0 | none | none | 1.424088 at 6.900 GHz | 1.011352 at 7.500 GHz |
| ss_cold | 0 | 4 | none | none | 1.410221 at 6.900 GHz | 1.010898 at 7.500 GHz |
| ss_cold | 0 | 7 | none | none | 1.401044 at 6.900 GHz | 1.010603 at 7.500 GHz |
| ss_cold | 1 | 0 | none | none | 1.421613 at 6.900 GHz | 1.011112 at 7.500 GHz |
| ss_cold | 1 | 4 | none | none | 1.408050 at 6.900 GHz | 1.010664 at 7.500 GHz |
| ss_cold | 1 | 7 | none | none | 1.399094 at 6.900 GHz | 1.010376 at 7.500 GHz |
| ff_hot | 0 | 0 | none | none | 1.208989 at 6.900 GHz | 1.011890 at 7.500 GHz |
| ff_hot | 0 | 4 | none | none | 1.206245 at 6.900 GHz | 1.011635 at 7.500 GHz |
| ff_hot | 0 | 7 | none | none | 1.204659 at 6.900 GHz | 1.011463 at 7.500 GHz |
| ff_hot | 1 | 0 | none | none | 1.201863 at 6.900 GHz | 1.011347 at 7.500 GHz |
| ff_hot | 1 | 4 | none | none | 1.199845 at 6.900 GHz | 1.011108 at 7.500 GHz |
| ff_hot | 1 | 7 | none | none | 1.198716 at 6.900 GHz | 1.010949 at 7.500 GHz |
| ff_cold | 0 | 0 | none | none | 1.182476 at 6.900 GHz | 1.011677 at 7.500 GHz |
| ff_cold | 0 | 4 | none | none | 1.179927 at 6.900 GHz | 1.011405 at 7.500 GHz |
| ff_cold | 0 | 7 | none | none | 1.178497 at 6.900 GHz | 1.011220 at 7.500 GHz |
| ff_cold | 1 | 0 | none | none | 1.174771 at 6.900 GHz | 1.011252 at 7.500 GHz |
| ff_cold | 1 | 4 | none | none | 1.173041 at 6.900 GHz | 1.010989 at 7.500 GHz |
| ff_cold | 1 | 7 | none | none | 1.172127 at 6.900 GHz | 1.010813 at 7.500 GHz |
| ff_hot_rchigh | 0 | 0 | none | none | 1.485797 at 6.900 GHz | 1.011965 at 7.500 GHz |
| ff_hot_rchigh | 0 | 4 | none | none | 1.468596 at 6.900 GHz | 1.011520 at 7.500 GHz |
| ff_hot_rchigh | 0 | 7 | none | none | 1.457351 at 6.900 GHz | 1.011226 at 7.500 GHz |
| ff_hot_rchigh | 1 | 0 | none | none | 1.482235 at 6.900 GHz | 1.011688 at 7.500 GHz |
| ff_hot_rchigh | 1 | 4 | none | none | 1.465430 at 6.900 GHz | 1.011248 at 7.500 GHz |
| ff_hot_rchigh | 1 | 7 | none | none | 1.454482 at 6.900 GHz | 1.010960 at 7.500 GHz |

## Failed runs

None.
