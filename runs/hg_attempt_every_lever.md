Written by scripts/hg_attempts.py (`make hg-attempts`). Do not edit by hand.

# High gain: three attempts

In high gain (pin hg) the fourth Rb arm RH, switched in by MSH, raises M1's current, RCH with MSC halves RC so that M1 keeps its drain-source voltage, and the de-Q switch MDQ takes Rdeq off the tank. Two things bound the gain. M1's transconductance saturates with current at L 0.15 um (velocity saturation), and the gain of an inductively degenerated stage is bounded near 1/(omega L_s), with L_s about 0.75 nH (0.1 nH on chip and 0.65 nH of downbonds). Each attempt below edits a copy of the project, which is then netlisted afresh. The project's own files are not edited.

The figures are of the schematic with its wire loads (signoff sim --schematic), not of the extraction, because the edits of the attempts reach inside the drawn core, so all three attempts run on the schematic to compare alike. The sparam bench was run at hg 0 and 1 and the noise bench at hg 1 at the five corners, and the powerup bench at tt in both modes, without mismatch samples, on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). Netlists, as signoff reports them: Schematic of lna_core, lna_load.

The runs use the scratch configuration build/records/hg_attempts/hg_attempts.toml, with the library, benches and corners of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. The rows below are judged here with the limits of the configuration, at every corner. ✗ marks a figure that misses its row, and a run that failed reads failed.

| Row | Mode | Figure | Limit |
|---|---|---|---|
| s21 | normal | S21 at 2.44 GHz | at least 10 dB |
| s11 | normal | Highest S11 from 2.400 to 2.4835 GHz | at most -8 dB |
| qs | normal | Q_s, gate-source swing over the source voltage at 2.44 GHz | 2 to 2.5 |
| s21_hg | high gain | S21 at 2.44 GHz in high gain | at least 15 dB |
| s11_hg | high gain | Highest S11 from 2.400 to 2.4835 GHz in high gain | at most -8 dB |
| nf_hg | high gain | Noise figure at 2.44 GHz in high gain, 290 K source | at most 3 dB |

## Every lever

RH is wider again (W 5.73 um, L 8.9 um, about 0.55 kohm). Rfeed is doubled (L 110 um in place of 55 um) so that its noise current at the gate falls. The on-chip part of L_s is cut from 0.1 nH to 0.05 nH, which leaves 0.7 nH with the downbonds. Rfeed and L_s act in normal mode too. M1's gate resistance is already down to 7.4 ohm in the design, with 20 fingers of 2.5 um contacted at both ends.

Edits to the copy:

- xschem/lna_bias.sch: `{name=RH W=1.41 L=8.9` becomes `{name=RH W=5.73 L=8.9`
- xschem/lna_gm.sch: `{name=Rfeed W=0.35 L=55` becomes `{name=Rfeed W=0.35 L=110`
- spice/lna.spice: `xls src vss_rf coil l=0.1n` becomes `xls src vss_rf coil l=0.05n`

Supply current at tt: 3.660 mA in normal mode and 13.374 mA in high gain, 3.65 times.

### Normal mode

| Corner | S21 (dB) | S11 (dB) | Q_s |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.37 | -18.39 | 2.256 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.84 | -19.66 | 2.229 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.65 | -17.54 | 2.268 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.09 | -17.73 | 2.237 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.76 | -21.02 | 2.219 |

### High gain

| Corner | S21 (dB) | Step over normal mode (dB) | S11 (dB) | NF (dB) | Q_s | V_GS of M1 (V) | V_DS of M1 (V) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 14.38 ✗ | 1.01 | -20.29 | 2.34 | 2.174 | 1.391 | 0.547 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 14.75 ✗ | 1.91 | -19.82 | 1.90 | 2.049 | 1.235 | 0.490 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.42 ✗ | -0.23 | -17.18 | 2.82 | 2.299 | 1.476 | 0.610 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 15.36 | 1.28 | -18.94 | 1.85 | 2.124 | 1.319 | 0.547 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 13.66 ✗ | 0.90 | -19.31 | 2.80 | 2.133 | 1.229 | 0.545 |

## Failed runs

None.
