Written by scripts/supply_impedance.py (`make supply-impedance`). Do not edit by hand.

# Supply impedance at the chip

The supply reaches the chip through two bondwires, 1 nH and 0.1 ohm each on vdd and on vss (benches/supply_bonds.spice). On the chip, lna_core holds 60 pF of MIM decoupling between vdd and vss, 20 pF of it direct and 40 pF in series with a damping resistor (net damp). The bond inductance and this decoupling form a parallel resonance as seen from the chip, and the damping resistor sets its height.

The bench benches/supply_impedance.sp drives an AC current of 1 A from the chip's vss into its vdd (the nodes vdd and vss of benches/package.spice), with the whole LNA in place, the supply source an AC short at the board, both RF ports in 50 ohm and the trims at code 4. The voltage between the two nodes is the impedance in ohm. The sweep runs from 1 MHz to 20 GHz at 100 points a decade. It was run once at each corner of signoff/partrack_lna.toml, without mismatch samples, on revision 8392c82 of the project, copied at the start of the record (files fingerprint a8720f26da2c). The runs use the scratch configuration build/records/supply_impedance/supply_impedance.toml, which the script writes with the library and cells of signoff/partrack_lna.toml and this bench alone, and which CI never reads. Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml.

## Impedance

The peak frequency is a point of the sweep, whose steps are 2.3 % apart. Q is the peak frequency over the width of the band in which |Z| stays above 1/sqrt(2) of the peak.

| Corner | 1 MHz (ohm) | 10 MHz (ohm) | 100 MHz (ohm) | 1 GHz (ohm) | 2.44 GHz (ohm) | 5 GHz (ohm) | Peak (ohm) | Peak at (MHz) | Q | Peak over 1 MHz |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 0.200 | 0.236 | 1.335 | 8.716 | 2.788 | 1.365 | 15.55 | 632 | 1.58 | 78 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 0.200 | 0.236 | 1.339 | 8.237 | 2.559 | 1.236 | 16.15 | 618 | 1.72 | 81 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 0.200 | 0.236 | 1.329 | 9.172 | 3.044 | 1.507 | 15.39 | 632 | 1.48 | 77 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 0.200 | 0.236 | 1.330 | 8.493 | 3.002 | 1.506 | 14.81 | 603 | 1.44 | 74 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 0.200 | 0.236 | 1.337 | 8.646 | 2.584 | 1.238 | 17.51 | 632 | 1.89 | 87 |

## Damping

At 1 MHz |Z| is only 0.200 to 0.200 ohm, the resistance of the supply path to the board's short, so the ratio of the peak to it says little about the damping. The damping is judged by Q instead. A resonance is called underdamped here when its Q is above 1, that is when its half-power band is narrower than its centre frequency.

|Z| has exactly one local maximum inside the sweep at every corner that ran, the peak of the table. It is underdamped at every corner, with Q from 1.44 (ff_cold) to 1.89 (ff_hot_rchigh) and a peak of 14.8 to 17.5 ohm between 603 and 632 MHz.

A CSV of |Z| against frequency (every 10th point of the sweep and the peak, columns freq_hz and z_ohm) is written for each corner to build/records/supply_impedance/impedance_CORNER.csv, outside runs/.

## Failed runs

None.
