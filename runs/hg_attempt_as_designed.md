Written by scripts/hg_attempts.py (`make hg-attempts`). Do not edit by hand.

# High gain: three attempts

In high gain (pin hg) the fourth Rb arm RH, switched in by MSH, raises M1's current, RCH with MSC halves RC so that M1 keeps its drain-source voltage, and the de-Q switch MDQ takes Rdeq off the tank. Two things bound the gain. M1's transconductance saturates with current at L 0.15 um (velocity saturation), and the gain of an inductively degenerated stage is bounded near 1/(omega L_s), with L_s about 0.95 nH (0.3 nH on chip and 0.65 nH of downbonds). Each attempt below edits a copy of the project, which is then netlisted afresh. The project's own files are not edited.

The figures are of the schematic with its wire loads (signoff sim --schematic), not of the extraction, because the edits of the attempts reach inside the drawn core, so all three attempts run on the schematic to compare alike. The sparam bench was run at hg 0 and 1 and the noise bench at hg 1 at the five corners, and the powerup bench at tt in both modes, without mismatch samples, on revision 5683410 of the project, copied at the start of the record (files fingerprint 8d9fadf066de). Netlists, as signoff reports them: Schematic of lna_core, lna_load.

The runs use the scratch configuration build/records/hg_attempts/hg_attempts.toml, with the library, benches and corners of signoff/partrack_lna.toml and none of its rows, so that each run holds only the points asked for. The rows below are judged here with the limits of the configuration, at every corner. ✗ marks a figure that misses its row, and a run that failed reads failed.

| Row | Mode | Figure | Limit |
|---|---|---|---|
| s21 | normal | S21 at 2.44 GHz | at least 10 dB |
| s11 | normal | Highest S11 from 2.400 to 2.4835 GHz | at most -8 dB |
| qs | normal | Q_s, gate-source swing over the source voltage at 2.44 GHz | 2 to 2.5 |
| s21_hg | high gain | S21 at 2.44 GHz in high gain | at least 15 dB |
| s11_hg | high gain | Highest S11 from 2.400 to 2.4835 GHz in high gain | at most -8 dB |
| nf_hg | high gain | Noise figure at 2.44 GHz in high gain, 290 K source | at most 3 dB |

## As designed

No edit. The fourth Rb arm RH is one 2.3 kohm unit (W 1.41 um, L 8.9 um), and the de-Q switch MDQ takes Rdeq off the tank in high gain.

Supply current at tt: 3.637 mA in normal mode and 5.579 mA in high gain, 1.53 times.

### Normal mode

| Corner | S21 (dB) | S11 (dB) | Q_s |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 12.91 | -18.66 | 2.144 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.42 | -18.92 | 2.130 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.14 | -18.18 | 2.141 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 13.54 | -18.76 | 2.106 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.35 | -17.65 | 2.121 |

### High gain

| Corner | S21 (dB) | Step over normal mode (dB) | S11 (dB) | NF (dB) | Q_s | V_GS of M1 (V) | V_DS of M1 (V) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.84 ✗ | 0.93 | -17.70 | 2.43 | 2.090 | 1.074 | 0.511 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 13.33 ✗ | 0.91 | -17.85 | 2.06 | 2.067 | 1.040 | 0.360 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.69 ✗ | 0.55 | -17.21 | 2.85 | 2.132 | 1.200 | 0.641 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.61 ✗ | 1.07 | -17.65 | 1.93 | 2.053 | 1.042 | 0.489 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 13.14 ✗ | 0.78 | -16.93 | 2.96 | 2.068 | 0.979 | 0.496 |

## Failed runs

None.
