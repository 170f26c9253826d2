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

## More current

RH is one wider unit (W 2.85 um, L 8.9 um, about 1.1 kohm), so that the high-gain current rises about 2.3 times over normal mode in place of 1.5.

Edits to the copy:

- xschem/lna_bias.sch: `{name=RH W=1.41 L=8.9` becomes `{name=RH W=2.85 L=8.9`

Supply current at tt: 3.655 mA in normal mode and 8.247 mA in high gain, 2.26 times.

### Normal mode

| Corner | S21 (dB) | S11 (dB) | Q_s |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.26 | -18.18 | 2.230 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.75 | -19.03 | 2.208 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.53 | -17.61 | 2.236 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 13.95 | -17.71 | 2.203 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.68 | -20.46 | 2.200 |

### High gain

| Corner | S21 (dB) | Step over normal mode (dB) | S11 (dB) | NF (dB) | Q_s | V_GS of M1 (V) | V_DS of M1 (V) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 14.54 ✗ | 1.28 | -20.47 | 2.35 | 2.136 | 1.181 | 0.575 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 14.25 ✗ | 1.51 | -21.58 | 1.97 | 2.081 | 1.088 | 0.455 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.70 ✗ | 0.17 | -17.75 | 2.83 | 2.247 | 1.382 | 0.625 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 15.35 | 1.40 | -20.05 | 1.87 | 2.104 | 1.133 | 0.562 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 13.79 ✗ | 1.10 | -20.69 | 2.86 | 2.108 | 1.048 | 0.554 |

## Failed runs

None.
