Written by scripts/hg_attempts.py (`make hg-attempts`). Do not edit by hand.

# High gain: three attempts

In high gain (pin hg) the fourth Rb arm RH, switched in by MSH, raises M1's current, RCH with MSC halves RC so that M1 keeps its drain-source voltage, and the de-Q switch MDQ takes Rdeq off the tank. Two things bound the gain. M1's transconductance saturates with current at L 0.15 um (velocity saturation), and the gain of an inductively degenerated stage is bounded near 1/(omega L_s), with L_s about 0.95 nH (0.3 nH on chip and 0.65 nH of downbonds). Each attempt below edits a copy of the project, which is then netlisted afresh. The project's own files are not edited.

The figures are of the schematic with its wire loads (signoff sim --schematic), not of the extraction, because the mode devices are not drawn yet. The sparam bench was run at hg 0 and 1 and the noise bench at hg 1 at the five corners, and the powerup bench at tt in both modes, without mismatch samples, on revision 3b6b485 of the project, copied at the start of the record (files fingerprint 3de993b36ebc). Netlists, as signoff reports them: Schematic of lna_core, lna_load.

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

Supply current at tt: 3.428 mA in normal mode and 5.241 mA in high gain, 1.53 times.

### Normal mode

| Corner | S21 (dB) | S11 (dB) | Q_s |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 12.84 | -20.50 | 2.082 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.30 | -20.34 | 2.079 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 12.06 | -19.05 | 2.178 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 12.95 | -18.81 | 2.094 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 11.57 | -21.36 | 2.152 |

### High gain

| Corner | S21 (dB) | Step over normal mode (dB) | S11 (dB) | NF (dB) | Q_s | V_GS of M1 (V) | V_DS of M1 (V) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.75 ✗ | 0.91 | -19.62 | 2.64 | 2.033 | 1.043 | 0.488 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 13.19 ✗ | 0.88 | -19.03 | 2.24 | 2.023 | 1.019 | 0.352 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 12.20 ✗ | 0.13 | -19.56 | 3.21 ✗ | 2.202 | 1.338 | 0.636 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 13.85 ✗ | 0.90 | -19.61 | 2.15 | 2.060 | 1.005 | 0.483 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.17 ✗ | 0.60 | -20.53 | 3.30 ✗ | 2.120 | 1.030 | 0.534 |

## More current

RH is one wider unit (W 2.85 um, L 8.9 um, about 1.1 kohm), so that the high-gain current rises about 2.3 times over normal mode in place of 1.5.

Edits to the copy:

- xschem/lna_bias.sch: `{name=RH W=1.41 L=8.9` becomes `{name=RH W=2.85 L=8.9`

Supply current at tt: 3.428 mA in normal mode and 7.642 mA in high gain, 2.23 times.

### Normal mode

| Corner | S21 (dB) | S11 (dB) | Q_s |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 12.84 | -20.50 | 2.082 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.30 | -20.34 | 2.079 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 12.06 | -19.05 | 2.178 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 12.95 | -18.81 | 2.094 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 11.57 | -21.36 | 2.152 |

### High gain

| Corner | S21 (dB) | Step over normal mode (dB) | S11 (dB) | NF (dB) | Q_s | V_GS of M1 (V) | V_DS of M1 (V) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 14.09 ✗ | 1.25 | -18.80 | 2.59 | 1.986 | 1.135 | 0.571 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 13.76 ✗ | 1.45 | -17.74 | 2.18 | 1.954 | 1.066 | 0.450 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 11.86 ✗ | -0.21 | -19.57 | 3.23 ✗ | 2.221 | 1.443 | 0.625 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.10 ✗ | 1.16 | -19.91 | 2.12 | 2.015 | 1.080 | 0.555 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.27 ✗ | 0.70 | -19.99 | 3.24 ✗ | 2.100 | 1.131 | 0.558 |

## Every lever

RH is wider again (W 5.73 um, L 8.9 um, about 0.55 kohm). M1's gate resistance is cut to a third (rg_m1 7.2 ohm), which stands for 20 fingers of 2.5 um contacted at both ends, though M1 itself is not redrawn. Rfeed is doubled (L 110 um in place of 55 um) so that its noise current at the gate falls. The on-chip part of L_s is cut from 0.3 nH to 0.05 nH, which leaves about 0.7 nH with the downbonds. Rfeed, rg_m1 and L_s act in normal mode too.

Edits to the copy:

- xschem/lna_bias.sch: `{name=RH W=1.41 L=8.9` becomes `{name=RH W=5.73 L=8.9`
- spice/gate_resistance.spice: `.param rg_m1=21.45` becomes `.param rg_m1=7.2`
- xschem/lna_gm.sch: `{name=Rfeed W=0.35 L=55` becomes `{name=Rfeed W=0.35 L=110`
- spice/lna.spice: `xls src vss_rf coil l=0.3n` becomes `xls src vss_rf coil l=0.05n`

Supply current at tt: 3.449 mA in normal mode and 13.530 mA in high gain, 3.92 times.

### Normal mode

| Corner | S21 (dB) | S11 (dB) | Q_s |
|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 13.54 | -18.98 | 2.252 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 12.95 | -19.55 | 2.234 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 12.78 | -18.18 | 2.362 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 13.72 | -19.47 | 2.280 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.18 | -19.06 | 2.305 |

### High gain

| Corner | S21 (dB) | Step over normal mode (dB) | S11 (dB) | NF (dB) | Q_s | V_GS of M1 (V) | V_DS of M1 (V) |
|---|---|---|---|---|---|---|---|
| tt (tt, 25 C, 1.8 V) | 14.50 ✗ | 0.96 | -17.52 | 2.35 | 2.171 | 1.372 | 0.544 |
| ss_cold (ss, -40 C, 1.7 V, resistors and capacitors high) | 14.79 ✗ | 1.85 | -17.16 | 1.92 | 2.058 | 1.226 | 0.488 |
| ff_hot (ff, 105 C, 1.9 V, resistors and capacitors low) | 12.26 ✗ | -0.53 | -16.49 | 2.95 | 2.419 | 1.512 | 0.622 |
| ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) | 14.86 ✗ | 1.14 | -17.74 | 1.89 | 2.181 | 1.281 | 0.544 |
| ff_hot_rchigh (ff, 105 C, 1.7 V, resistors and capacitors high) | 12.56 ✗ | 0.38 | -17.66 | 2.95 | 2.270 | 1.289 | 0.544 |

## Rows

Each cell gives the attempt's worst corner for the row.

| Row | Limit | As designed | More current | Every lever |
|---|---|---|---|---|
| s21 | at least 10 dB | 11.57 at ff_hot_rchigh, met | 11.57 at ff_hot_rchigh, met | 12.18 at ff_hot_rchigh, met |
| s11 | at most -8 dB | -18.81 at ff_cold, met | -18.81 at ff_cold, met | -18.18 at ff_hot, met |
| qs | 2 to 2.5 | 2.079 at ss_cold, met | 2.079 at ss_cold, met | 2.234 at ss_cold, met |
| s21_hg | at least 15 dB | 12.17 at ff_hot_rchigh, missed | 11.86 at ff_hot, missed | 12.26 at ff_hot, missed |
| s11_hg | at most -8 dB | -19.03 at ss_cold, met | -17.74 at ss_cold, met | -16.49 at ff_hot, met |
| nf_hg | at most 3 dB | 3.30 at ff_hot_rchigh, missed | 3.24 at ff_hot_rchigh, missed | 2.95 at ff_hot, met |

## Best figures

The best figure of each high-gain row at any one corner, and the best of the attempts' worst corners, which is what the row judges.

| Row | Limit (dB) | Best at one corner (dB) | Where | Best worst corner (dB) | Where |
|---|---|---|---|---|---|
| s21_hg | at least 15 | 14.86 | Every lever, ff_cold | 12.26 | Every lever, ff_hot |
| s11_hg | at most -8 | -20.53 | As designed, ff_hot_rchigh | -19.03 | As designed, ss_cold |
| nf_hg | at most 3 | 1.89 | Every lever, ff_cold | 2.95 | Every lever, ff_hot |

No attempt meets s21_hg at every corner. Every attempt meets s11_hg at every corner. nf_hg is met at every corner by Every lever.

## Failed runs

None.
