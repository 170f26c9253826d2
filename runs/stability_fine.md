Written by scripts/stability_fine.py (`make stability-fine`). Do not edit by hand.

# Stability on a 1 MHz grid

The output of the LNA is matched to 50 ohm by a tap on the drain tank in lna_load, a series capacitor Ca and a shunt capacitor Cb of 0.8 pF. Cb returns to its own ground pad vss_tap through a 1 nH bond (benches/package.spice), and the two are series resonant near 5.6 GHz. Rtap (3 ohm) in series with Cb damps that branch. Without it, tank codes 0 to 2 took mu below 1 between 6.92 and 7.50 GHz (doc/design_notes.rst).

In high gain (pin hg) the de-Q resistor Rdeq (1.6 kohm) is switched off the tank, which raises the tank's Q, and the fourth Rb arm raises the bias current. Both modes are swept here, and a point below is one corner, mode and tank code.

The sparam bench judges mu and mu' from 10 MHz to 20 GHz on a 10 MHz grid, so a dip narrower than that can lie between its points. The bench benches/sparam_fine.sp repeats its S-parameter sweep, with the same package, supply and 50 ohm ports, from 4 to 8 GHz in 1 MHz steps (4001 points). The 10 MHz points of the sparam bench in this range are every tenth point of that sweep, so the 10 MHz columns below are read from the same runs.

It was run at the five corners below with tank_code at 0, 4 and 7 and bias_code 4, each in normal mode (hg 0) and in high gain (hg 1), without mismatch samples, on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). The runs use the scratch configuration build/records/stability_fine/sparam_fine.toml, which the script writes with the library and cells of signoff/partrack_lna.toml and this bench alone, and which CI never reads. Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. mu and mu' (Edwards and Sinsky) are computed with measure.sparam from the S-parameters that each run wrote, and the lowest of each must agree with the figures that the bench's post logged. mu above 1 means unconditionally stable, and ✗ marks a value at or below 1.

| Corner | Conditions |
|---|---|
| tt | tt, 25 C, 1.8 V |
| ss_cold | ss, -40 C, 1.7 V, resistors and capacitors high |
| ff_hot | ff, 105 C, 1.9 V, resistors and capacitors low |
| ff_cold | ff, -40 C, 1.7 V, resistors and capacitors low |
| ff_hot_rchigh | ff, 105 C, 1.7 V, resistors and capacitors high |

## Findings

- The lowest mu of every point that ran is 1.079794, at 4.763 GHz (ff_cold, hg 1, tank_code 7).
- In normal mode (hg 0) the lowest mu is 1.085473, at 4.927 GHz (ff_cold, hg 0, tank_code 7).
- In high gain (hg 1) the lowest mu is 1.079794, at 4.763 GHz (ff_cold, hg 1, tank_code 7).
- The lowest mu' of every point that ran is 1.005290, at 8.000 GHz (ff_cold, hg 1, tank_code 0).
- In normal mode (hg 0) the lowest mu' is 1.006177, at 8.000 GHz (ss_cold, hg 0, tank_code 0).
- In high gain (hg 1) the lowest mu' is 1.005290, at 8.000 GHz (ff_cold, hg 1, tank_code 0).
- mu has 1 to 2 local minima from 4 to 8 GHz at a point.
- mu' has no local minimum from 4 to 8 GHz at any point and still falls at 8 GHz, so its lowest lies at the end of the sweep. Above 8 GHz it is judged by the 10 MHz grid of the sparam bench alone.
- No value of mu or mu' is at or below 1 on the 1 MHz grid, at any point that ran.
- The 1 MHz grid finds nothing that the 10 MHz grid misses. At each point the lowest mu and mu' lie at most 7.4e-07 below the lowest of the 10 MHz points, and no local minimum lies more than 0.001 below the 10 MHz points within 20 MHz of it.
- Between 5.2 and 5.85 GHz, mu has a local minimum at 2 of 30 points, the lowest 1.098210 at 5.303 GHz (ff_cold, hg 0, tank_code 0). Each is the lowest mu of its point from 4 to 8 GHz, not a separate dip.
- Between 5.2 and 5.85 GHz, mu' has no local minimum at any point that ran.
- Between 6.9 and 7.5 GHz, mu has a local minimum at 3 of 30 points, the lowest 1.108033 at 7.371 GHz (ff_cold, hg 1, tank_code 0).
- Between 6.9 and 7.5 GHz, mu' has no local minimum at any point that ran.

## Lowest mu and mu' from 4 to 8 GHz

| Corner | hg | tank_code | Lowest mu (1 MHz grid) | at (GHz) | Lowest mu (10 MHz grid) | at (GHz) | Lowest mu' (1 MHz grid) | at (GHz) | Lowest mu' (10 MHz grid) | at (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 1.122668 | 5.041 | 1.122668 | 5.040 | 1.006506 | 8.000 | 1.006506 | 8.000 |
| tt | 0 | 4 | 1.115178 | 4.811 | 1.115178 | 4.810 | 1.007701 | 8.000 | 1.007701 | 8.000 |
| tt | 0 | 7 | 1.109395 | 4.683 | 1.109395 | 4.680 | 1.007467 | 8.000 | 1.007467 | 8.000 |
| tt | 1 | 0 | 1.121336 | 4.919 | 1.121336 | 4.920 | 1.005581 | 8.000 | 1.005581 | 8.000 |
| tt | 1 | 4 | 1.112305 | 4.695 | 1.112306 | 4.700 | 1.007358 | 8.000 | 1.007358 | 8.000 |
| tt | 1 | 7 | 1.105639 | 4.563 | 1.105640 | 4.560 | 1.007207 | 8.000 | 1.007207 | 8.000 |
| ss_cold | 0 | 0 | 1.137177 | 4.853 | 1.137177 | 4.850 | 1.006177 | 8.000 | 1.006177 | 8.000 |
| ss_cold | 0 | 4 | 1.129514 | 4.587 | 1.129515 | 4.590 | 1.007345 | 8.000 | 1.007345 | 8.000 |
| ss_cold | 0 | 7 | 1.123101 | 4.449 | 1.123101 | 4.450 | 1.007196 | 8.000 | 1.007196 | 8.000 |
| ss_cold | 1 | 0 | 1.136567 | 4.757 | 1.136568 | 4.760 | 1.005359 | 8.000 | 1.005359 | 8.000 |
| ss_cold | 1 | 4 | 1.127516 | 4.497 | 1.127516 | 4.500 | 1.007096 | 8.000 | 1.007096 | 8.000 |
| ss_cold | 1 | 7 | 1.120252 | 4.355 | 1.120253 | 4.360 | 1.007011 | 8.000 | 1.007011 | 8.000 |
| ff_hot | 0 | 0 | 1.111357 | 5.257 | 1.111357 | 5.260 | 1.006998 | 8.000 | 1.006998 | 8.000 |
| ff_hot | 0 | 4 | 1.104578 | 5.078 | 1.104578 | 5.080 | 1.008282 | 8.000 | 1.008282 | 8.000 |
| ff_hot | 0 | 7 | 1.099853 | 4.975 | 1.099854 | 4.970 | 1.008016 | 8.000 | 1.008016 | 8.000 |
| ff_hot | 1 | 0 | 1.109015 | 5.121 | 1.109015 | 5.120 | 1.006096 | 8.000 | 1.006096 | 8.000 |
| ff_hot | 1 | 4 | 1.100963 | 4.950 | 1.100963 | 4.950 | 1.007787 | 8.000 | 1.007787 | 8.000 |
| ff_hot | 1 | 7 | 1.095565 | 4.843 | 1.095565 | 4.840 | 1.007623 | 8.000 | 1.007623 | 8.000 |
| ff_cold | 0 | 0 | 1.098210 | 5.303 | 1.098211 | 5.300 | 1.006482 | 8.000 | 1.006482 | 8.000 |
| ff_cold | 0 | 4 | 1.090971 | 5.065 | 1.090972 | 5.060 | 1.007943 | 8.000 | 1.007943 | 8.000 |
| ff_cold | 0 | 7 | 1.085473 | 4.927 | 1.085473 | 4.930 | 1.007562 | 8.000 | 1.007562 | 8.000 |
| ff_cold | 1 | 0 | 1.095824 | 5.152 | 1.095825 | 5.150 | 1.005290 | 8.000 | 1.005290 | 8.000 |
| ff_cold | 1 | 4 | 1.086481 | 4.905 | 1.086481 | 4.910 | 1.007423 | 8.000 | 1.007423 | 8.000 |
| ff_cold | 1 | 7 | 1.079794 | 4.763 | 1.079794 | 4.760 | 1.007174 | 8.000 | 1.007174 | 8.000 |
| ff_hot_rchigh | 0 | 0 | 1.156407 | 4.832 | 1.156407 | 4.830 | 1.006675 | 8.000 | 1.006675 | 8.000 |
| ff_hot_rchigh | 0 | 4 | 1.148524 | 4.612 | 1.148524 | 4.610 | 1.008296 | 8.000 | 1.008296 | 8.000 |
| ff_hot_rchigh | 0 | 7 | 1.142222 | 4.496 | 1.142223 | 4.500 | 1.008057 | 8.000 | 1.008057 | 8.000 |
| ff_hot_rchigh | 1 | 0 | 1.155775 | 4.739 | 1.155775 | 4.740 | 1.005877 | 8.000 | 1.005877 | 8.000 |
| ff_hot_rchigh | 1 | 4 | 1.146885 | 4.537 | 1.146885 | 4.540 | 1.008025 | 8.000 | 1.008025 | 8.000 |
| ff_hot_rchigh | 1 | 7 | 1.139962 | 4.419 | 1.139962 | 4.420 | 1.007835 | 8.000 | 1.007835 | 8.000 |

## Near the tap's resonance (5.2 to 5.85 GHz)

Local minima are points of the 1 MHz grid inside the window that lie below the point before them and not above the point after. The lowest value in the window can lie at its edge.

| Corner | hg | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | none | none | 1.123159 at 5.200 GHz | 1.027982 at 5.850 GHz |
| tt | 0 | 4 | none | none | 1.118866 at 5.200 GHz | 1.027134 at 5.850 GHz |
| tt | 0 | 7 | none | none | 1.116138 at 5.200 GHz | 1.026571 at 5.850 GHz |
| tt | 1 | 0 | none | none | 1.122696 at 5.200 GHz | 1.028398 at 5.850 GHz |
| tt | 1 | 4 | none | none | 1.118315 at 5.200 GHz | 1.027416 at 5.850 GHz |
| tt | 1 | 7 | none | none | 1.115560 at 5.200 GHz | 1.026771 at 5.850 GHz |
| ss_cold | 0 | 0 | none | none | 1.139223 at 5.200 GHz | 1.026868 at 5.850 GHz |
| ss_cold | 0 | 4 | none | none | 1.138641 at 5.200 GHz | 1.025920 at 5.850 GHz |
| ss_cold | 0 | 7 | none | none | 1.138181 at 5.200 GHz | 1.025315 at 5.850 GHz |
| ss_cold | 1 | 0 | none | none | 1.139459 at 5.200 GHz | 1.027405 at 5.850 GHz |
| ss_cold | 1 | 4 | none | none | 1.138862 at 5.200 GHz | 1.026273 at 5.850 GHz |
| ss_cold | 1 | 7 | none | none | 1.138394 at 5.200 GHz | 1.025566 at 5.850 GHz |
| ff_hot | 0 | 0 | 1.111357 at 5.257 GHz | none | 1.111357 at 5.257 GHz | 1.029277 at 5.850 GHz |
| ff_hot | 0 | 4 | none | none | 1.104961 at 5.200 GHz | 1.028467 at 5.850 GHz |
| ff_hot | 0 | 7 | none | none | 1.101151 at 5.200 GHz | 1.027929 at 5.850 GHz |
| ff_hot | 1 | 0 | none | none | 1.109138 at 5.200 GHz | 1.029072 at 5.850 GHz |
| ff_hot | 1 | 4 | none | none | 1.102579 at 5.200 GHz | 1.028185 at 5.850 GHz |
| ff_hot | 1 | 7 | none | none | 1.098807 at 5.200 GHz | 1.027602 at 5.850 GHz |
| ff_cold | 0 | 0 | 1.098210 at 5.303 GHz | none | 1.098210 at 5.303 GHz | 1.029654 at 5.850 GHz |
| ff_cold | 0 | 4 | none | none | 1.091431 at 5.200 GHz | 1.028724 at 5.850 GHz |
| ff_cold | 0 | 7 | none | none | 1.087334 at 5.200 GHz | 1.028104 at 5.850 GHz |
| ff_cold | 1 | 0 | none | none | 1.095874 at 5.200 GHz | 1.030010 at 5.850 GHz |
| ff_cold | 1 | 4 | none | none | 1.088697 at 5.200 GHz | 1.028945 at 5.850 GHz |
| ff_cold | 1 | 7 | none | none | 1.084632 at 5.200 GHz | 1.028244 at 5.850 GHz |
| ff_hot_rchigh | 0 | 0 | none | none | 1.158829 at 5.200 GHz | 1.027295 at 5.850 GHz |
| ff_hot_rchigh | 0 | 4 | none | none | 1.157865 at 5.200 GHz | 1.026392 at 5.850 GHz |
| ff_hot_rchigh | 0 | 7 | none | none | 1.157136 at 5.200 GHz | 1.025823 at 5.850 GHz |
| ff_hot_rchigh | 1 | 0 | none | none | 1.159101 at 5.200 GHz | 1.027721 at 5.850 GHz |
| ff_hot_rchigh | 1 | 4 | none | none | 1.158120 at 5.200 GHz | 1.026686 at 5.850 GHz |
| ff_hot_rchigh | 1 | 7 | none | none | 1.157381 at 5.200 GHz | 1.026041 at 5.850 GHz |

## Near the former dip (6.9 to 7.5 GHz)

Local minima and lowest values as above.

| Corner | hg | tank_code | Local minima of mu | Local minima of mu' | Lowest mu | Lowest mu' |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | none | none | 1.150860 at 6.900 GHz | 1.009161 at 7.500 GHz |
| tt | 0 | 4 | none | none | 1.228898 at 6.900 GHz | 1.009995 at 7.500 GHz |
| tt | 0 | 7 | none | none | 1.331833 at 6.900 GHz | 1.010417 at 7.500 GHz |
| tt | 1 | 0 | 1.138909 at 7.056 GHz | none | 1.138909 at 7.056 GHz | 1.007864 at 7.500 GHz |
| tt | 1 | 4 | none | none | 1.215528 at 6.900 GHz | 1.009356 at 7.500 GHz |
| tt | 1 | 7 | none | none | 1.319077 at 6.900 GHz | 1.010029 at 7.500 GHz |
| ss_cold | 0 | 0 | none | none | 1.167205 at 6.900 GHz | 1.008565 at 7.500 GHz |
| ss_cold | 0 | 4 | none | none | 1.337623 at 6.900 GHz | 1.009838 at 7.500 GHz |
| ss_cold | 0 | 7 | none | none | 1.638251 at 6.900 GHz | 1.009839 at 7.500 GHz |
| ss_cold | 1 | 0 | 1.150189 at 6.991 GHz | none | 1.150189 at 6.991 GHz | 1.007176 at 7.500 GHz |
| ss_cold | 1 | 4 | none | none | 1.315669 at 6.900 GHz | 1.009348 at 7.500 GHz |
| ss_cold | 1 | 7 | none | none | 1.619019 at 6.900 GHz | 1.009544 at 7.500 GHz |
| ff_hot | 0 | 0 | none | none | 1.140071 at 6.900 GHz | 1.010067 at 7.500 GHz |
| ff_hot | 0 | 4 | none | none | 1.175163 at 6.900 GHz | 1.010386 at 7.500 GHz |
| ff_hot | 0 | 7 | none | none | 1.210380 at 6.900 GHz | 1.010897 at 7.500 GHz |
| ff_hot | 1 | 0 | none | none | 1.134740 at 6.900 GHz | 1.008981 at 7.500 GHz |
| ff_hot | 1 | 4 | none | none | 1.170210 at 6.900 GHz | 1.009649 at 7.500 GHz |
| ff_hot | 1 | 7 | none | none | 1.206216 at 6.900 GHz | 1.010350 at 7.500 GHz |
| ff_cold | 0 | 0 | none | none | 1.119572 at 6.900 GHz | 1.009337 at 7.500 GHz |
| ff_cold | 0 | 4 | none | none | 1.146514 at 6.900 GHz | 1.009642 at 7.500 GHz |
| ff_cold | 0 | 7 | none | none | 1.176520 at 6.900 GHz | 1.010346 at 7.500 GHz |
| ff_cold | 1 | 0 | 1.108033 at 7.371 GHz | none | 1.108033 at 7.371 GHz | 1.008002 at 7.500 GHz |
| ff_cold | 1 | 4 | none | none | 1.138000 at 6.900 GHz | 1.008792 at 7.500 GHz |
| ff_cold | 1 | 7 | none | none | 1.168118 at 6.900 GHz | 1.009805 at 7.500 GHz |
| ff_hot_rchigh | 0 | 0 | none | none | 1.192436 at 6.900 GHz | 1.009572 at 7.500 GHz |
| ff_hot_rchigh | 0 | 4 | none | none | 1.374646 at 6.900 GHz | 1.010778 at 7.500 GHz |
| ff_hot_rchigh | 0 | 7 | none | none | 1.643880 at 6.900 GHz | 1.011037 at 7.500 GHz |
| ff_hot_rchigh | 1 | 0 | none | none | 1.179082 at 6.900 GHz | 1.008433 at 7.500 GHz |
| ff_hot_rchigh | 1 | 4 | none | none | 1.359118 at 6.900 GHz | 1.010302 at 7.500 GHz |
| ff_hot_rchigh | 1 | 7 | none | none | 1.633459 at 6.900 GHz | 1.010727 at 7.500 GHz |

## Failed runs

None.
