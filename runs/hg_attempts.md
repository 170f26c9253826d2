Written by scripts/hg_attempts.py (`make hg-attempts`). Do not edit by hand.

# High gain: three attempts

In high gain (pin hg) the fourth Rb arm RH, switched in by MSH, raises M1's current, RCH with MSC halves RC so that M1 keeps its drain-source voltage, and the de-Q switch MDQ takes Rdeq off the tank. Two things bound the gain. M1's transconductance saturates with current at L 0.15 um (velocity saturation), and the gain of an inductively degenerated stage is bounded near 1/(omega L_s), with L_s about 0.95 nH (0.3 nH on chip and 0.65 nH of downbonds). Each attempt below edits a copy of the project, which is then netlisted afresh. The project's own files are not edited.

The figures are of the schematic with its wire loads (signoff sim --schematic), not of the extraction, because the edits of the attempts reach inside the drawn core, so all three attempts run on the schematic to compare alike. The sparam bench was run at hg 0 and 1 and the noise bench at hg 1 at the five corners, and the powerup bench at tt in both modes, without mismatch samples, on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). Netlists, as signoff reports them: Schematic of lna_core, lna_load.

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

## More current

RH is one wider unit (W 2.85 um, L 8.9 um, about 1.1 kohm), so that the high-gain current rises about 2.3 times over normal mode in place of 1.5.

Edits to the copy:

- xschem/lna_bias.sch: `{name=RH W=1.41 L=8.9` becomes `{name=RH W=2.85 L=8.9`

Supply current at tt: 3.637 mA in normal mode and 8.198 mA in high gain, 2.25 times.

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
| tt (tt, 25 C, 1.8 V) | 14.14 ✗ | 1.23 | -17.36 | 2.38 | 2.044 | 1.179 | 0.574 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 13.88 ✗ | 1.46 | -17.15 | 2.00 | 1.998 | 1.087 | 0.454 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.30 ✗ | 0.16 | -16.88 | 2.87 | 2.150 | 1.379 | 0.623 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.88 ✗ | 1.34 | -17.14 | 1.90 | 2.000 | 1.131 | 0.561 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 13.43 ✗ | 1.07 | -16.43 | 2.90 | 2.024 | 1.047 | 0.554 |

## Every lever

RH is wider again (W 5.73 um, L 8.9 um, about 0.55 kohm). Rfeed is doubled (L 110 um in place of 55 um) so that its noise current at the gate falls. The on-chip part of L_s is cut from 0.3 nH to 0.05 nH, which leaves about 0.7 nH with the downbonds. Rfeed and L_s act in normal mode too. M1's gate resistance is already down to 7.4 ohm in the design, with 20 fingers of 2.5 um contacted at both ends.

Edits to the copy:

- xschem/lna_bias.sch: `{name=RH W=1.41 L=8.9` becomes `{name=RH W=5.73 L=8.9`
- xschem/lna_gm.sch: `{name=Rfeed W=0.35 L=55` becomes `{name=Rfeed W=0.35 L=110`
- spice/lna.spice: `xls src vss_rf coil l=0.3n` becomes `xls src vss_rf coil l=0.05n`

Supply current at tt: 3.660 mA in normal mode and 13.374 mA in high gain, 3.65 times.

### Normal mode

| Corner | S21 (dB) | S11 (dB) | Q_s |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.29 | -16.41 | 2.235 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.75 | -16.93 | 2.208 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.57 | -15.79 | 2.246 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.00 | -16.23 | 2.215 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.67 | -15.92 | 2.195 |

### High gain

| Corner | S21 (dB) | Step over normal mode (dB) | S11 (dB) | NF (dB) | Q_s | V_GS of M1 (V) | V_DS of M1 (V) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 14.28 ✗ | 0.99 | -15.33 | 2.37 | 2.149 | 1.391 | 0.547 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 14.65 ✗ | 1.90 | -15.33 | 1.93 | 2.026 | 1.235 | 0.490 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 13.32 ✗ | -0.25 | -14.41 | 2.86 | 2.272 | 1.476 | 0.610 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 15.26 | 1.25 | -14.58 | 1.88 | 2.098 | 1.319 | 0.547 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 13.55 ✗ | 0.88 | -14.79 | 2.84 | 2.106 | 1.229 | 0.545 |

## Rows

Each cell gives the attempt's worst corner for the row.

| Row | Limit | As designed | More current | Every lever |
|---|---|---|---|---|
| s21 | at least 10 dB | 12.35 at ff_hot_rchigh, met | 12.35 at ff_hot_rchigh, met | 12.67 at ff_hot_rchigh, met |
| s11 | at most -8 dB | -17.65 at ff_hot_rchigh, met | -17.65 at ff_hot_rchigh, met | -15.79 at ff_hot, met |
| qs | 2 to 2.5 | 2.106 at ff_cold, met | 2.106 at ff_cold, met | 2.195 at ff_hot_rchigh, met |
| s21_hg | at least 15 dB | 13.14 at ff_hot_rchigh, missed | 13.30 at ff_hot, missed | 13.32 at ff_hot, missed |
| s11_hg | at most -8 dB | -16.93 at ff_hot_rchigh, met | -16.43 at ff_hot_rchigh, met | -14.41 at ff_hot, met |
| nf_hg | at most 3 dB | 2.96 at ff_hot_rchigh, met | 2.90 at ff_hot_rchigh, met | 2.86 at ff_hot, met |

## Best figures

The best figure of each high-gain row at any one corner, and the best of the attempts' worst corners, which is what the row judges.

| Row | Limit (dB) | Best at one corner (dB) | Where | Best worst corner (dB) | Where |
|---|---|---|---|---|---|
| s21_hg | at least 15 | 15.26 | Every lever, ff_cold | 13.32 | Every lever, ff_hot |
| s11_hg | at most -8 | -17.85 | As designed, ss_cold | -16.93 | As designed, ff_hot_rchigh |
| nf_hg | at most 3 | 1.88 | Every lever, ff_cold | 2.86 | Every lever, ff_hot |

No attempt meets s21_hg at every corner. Every attempt meets s11_hg at every corner. Every attempt meets nf_hg at every corner.

## Failed runs

None.
