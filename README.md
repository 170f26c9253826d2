# partrack-lna

partrack-lna is the 2.4 GHz low-noise amplifier of an industrial wireless sensor-node receiver on SKY130. It is a single-ended cascode with inductive source degeneration between a 50 ohm antenna port and a 50 ohm mixer port, and it must hold an IIP3 of -10 dBm or better at 10 dB of gain from -40 to 105 C and from 1.7 to 1.9 V.

What sets it apart is the bias. A fixed gate bias lets the input device lose overdrive when the part is slow and cold, and gain and IIP3 then fall together. Here a beta multiplier whose unit device is a replica of eight 2.5 um fingers of the input device M1 holds the transconductance of that device constant, and M1 (20 such fingers) mirrors it through a 55 kohm res_high_po gate feed (55.6 kohm at tt, 59.6 at ss_cold, 68.6 at ff_hot_rchigh). The replicas sit under cascodes of their own on the same cascode bias as M1, so they see M1's drain-source voltage, and that voltage no longer follows vdd. The input loop is sized for a Q_s near 2.25, which bounds the gate-source swing (Q_s times the source voltage) and so the third-order product.

Two static pins give the modes of a sensor-node receiver. hg selects high gain: the de-Q resistor is switched off the tank, which then loads the 5 nH drain coil with little more than the coil's own loss, and a fourth arm on the bias resistor raises M1's current about 1.5 times, for 1.35 to 2.11 dB more gain across the corners and a little less noise (Results). en low powers the amplifier down to leakage: the PMOS mirror's gate goes to vdd, nbias and vcas to vss, and the start-up's kick is held off until en rises again, when it starts the bias as at power-up.

## Block diagram

```
 rfin --- Lg 14.5 nH (Q 10, board, input bond in it)        vdd (1 nH bond)
           |                                                |
          in (pad: 100 fF ESD, 40 fF wire, to vss_rf)
           |
          Rg 7.4 ohm (M1's gate resistance)       Ld 5.02 nH spiral (Q 10, 206 fF to substrate at each end)
           |                                                |
   +-------|--------------- lna_core -----------------------|----+
   |      Cblk 3.9 pF (top plate on the gate)        tank --+----|---- lna_load
   |       |                                                |    |     Rdeq 1.2 kohm, de-Q switch to vdd (open when hg)
   |     gate --- M1 50/0.15 --- M2 100/0.15 ---------------+    |     Ca 0.47 pF --- rfout (pad, 100 fF)
   |       |      20 x 2.5 um     gate on vcas                   |     Cb 0.4 pF + Rtap 10 ohm --- vss_tap (1 nH bond)
   |     Rfeed 55 k              trim bank on tank               |
   |       |                                                     |
   |     beta multiplier on replicas of M1 and M2 fingers,       |
   |     vcas, Rb trimmed by bias_trim, fourth arm on hg,        |
   |     start-up, power-down switches on en,                    |
   |     20 pF + 40 pF (13 ohm) + 3.6 pF on vcas, MIM only       |
   +--------------|------------------------------|---------------+
                 src                            vss (1 nH bond)
                  |
                  Ls 0.1 nH strap on chip (Q 10)
                  |
                vss_rf (pad) --- two 1 nH downbonds at Q 10, k 0.3, to the paddle
```

Each loop returns on its own ground. The input pad's ESD, L_s and its downbonds use vss_rf, the tap's shunt capacitor uses vss_tap, and the decoupling, bias, trim switches and substrate use vss. With the input pad returned to vss, whose bond also carries the output current, mu fell to 0.80 at 1.78 GHz (see doc/design_notes.rst).

## Results

Every figure below comes from the extracted layouts of lna_core and lna_load (capacitance only), the lumped coils, pads and bonds of spice/lna.spice and benches/package.spice, and M1's gate resistance at the core's input. They are from the run `signoff run signoff/partrack_lna.toml`, which `make test` calls and which writes build/signoff/partrack_lna/spec/table.md and values.csv, made on revision 1545d50. Each run's cells.spice holds both extracted cells. All corners are at the default trim codes.

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 25 | nominal |
| ss_cold | ss | 1.7 | -40 | high |
| ff_hot | ff | 1.9 | 105 | low |
| ff_cold | ff | 1.7 | -40 | low |
| ff_hot_rchigh | ff | 1.7 | 105 | high |

Normal mode (hg low, en high):

| Figure | Limit | tt | ss_cold | ff_hot | ff_cold | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 10 or more (11, project row) | 14.48 | 13.95 | 14.68 | 14.99 | 14.16 |
| S21 over 16 mismatch samples at tt, lowest (dB) | 10 or more | 14.13 |  |  |  |  |
| S21 over 16 mismatch samples, lowest (dB), project row | 11 or more at ss_cold and ff_hot_rchigh |  | 13.34 |  |  | 13.81 |
| Highest S11, 2.400 to 2.4835 GHz (dB) | -8 or less | -19.82 | -19.90 | -19.64 | -19.54 | -21.57 |
| Highest S22, 2.400 to 2.4835 GHz (dB), project row | -8 or less | -16.29 | -13.90 | -10.33 | -10.09 | -13.39 |
| Lowest mu, 10 MHz to 20 GHz | above 1 | 1.0000014 | 1.0000019 | 1.0000011 | 1.0000010 | 1.0000020 |
| Lowest mu', 10 MHz to 20 GHz | above 1 | 1.00061 | 1.00063 | 1.00058 | 1.00056 | 1.00062 |
| NF at 2.44 GHz, 290 K source (dB) | 4 or less (stretch 3) | 2.45 | 2.09 | 2.84 | 1.93 | 2.97 |
| IIP3, 2.440 and 2.460 GHz tones (dBm) | -10 or more (stretch -7) | -3.86 | -6.20 | -2.50 | -4.95 | -5.21 |
| Gain of a tone after power-up (dB) | 10 or more | 14.43 | 13.77 | 14.65 | 14.95 | 13.99 |
| Supply current after a 10 us ramp (mA) | 1 or more | 5.38 | 3.52 | 8.48 | 5.78 | 4.83 |
| Same, 16 mismatch samples at tt, lowest (mA) | 1 or more | 4.63 |  |  |  |  |
| Supply power (mW) | 30 or less, tt | 9.68 |  |  |  |  |
| Model gain (dB), real-number model | 10 or more (11, project row) | 14.47 | 13.94 | 14.67 | 14.98 | 14.14 |
| Model gain against the transistors (dB), project row | 0.2 or less | 0.001 | 0.001 | 0.002 | 0.001 | 0.000 |
| Model NF against .noise (dB), project row | 0.2 or less | 0.021 | 0.017 | 0.024 | 0.018 | 0.022 |
| Model compression error to 3 dB (dB), project row | 0.5 or less | 0.030 | 0.005 | 0.046 | 0.038 | 0.009 |
| Model P1dB against the transistors (dB), project row | 1 or less | 0.082 | 0.012 | 0.128 | 0.012 | 0.007 |
| Model gain against S21 at 2.0 and 2.9 GHz (dB), project row | 2 or less | 0.021 | 0.014 | 0.028 | 0.025 | 0.012 |
| Model IIP3 against the transistors (dB) | 1.5 or less | 0.06 | 0.10 | 0.42 | 0.03 | 0.02 |
| Model gain through hg and en steps (dB), project row | 0.2 or less | 0.003 | 0.001 | 0.003 | 0.004 | 0.002 |
| Model time constants against the transistors (%), project row | 10 or less | 1.26 | 3.51 | 0.27 | 0.32 | 3.12 |
| Q_s (project row) | 2.0 to 2.5 | 2.19 | 2.20 | 2.19 | 2.16 | 2.16 |
| lna_load's tank-port conductance (mS), project row | 0.62 to 1.13 | 0.827 | 0.796 | 0.862 | 0.940 | 0.781 |
| Supply power away from tt (mW), for information | | 9.68 | 5.99 | 16.11 | 9.82 | 8.21 |
| S12 at 2.44 GHz (dB), for information | | -30.14 | -30.69 | -29.67 | -30.16 | -29.89 |
| Highest S12, 2.400 to 2.4835 GHz (dB), for information | | -30.06 | -30.48 | -29.66 | -30.16 | -29.66 |
| S21 flatness, 2.400 to 2.4835 GHz (dB), for information | | 0.13 | 0.32 | 0.10 | 0.12 | 0.39 |
| Input P1dB, transistors (dBm), for information | | -13.74 | -15.45 | -12.93 | -14.67 | -14.53 |
| M1 drain-source voltage (V), for information | | 0.59 | 0.44 | 0.74 | 0.57 | 0.61 |

High gain (hg high), power-down (en low), mode change and wake-up, the project's own rows:

| Figure | Limit | tt | ss_cold | ff_hot | ff_cold | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz in high gain (dB) | 15 or more | 16.30 | 15.67 | 16.27 | 17.10 | 15.51 |
| Highest S11 in high gain (dB) | -8 or less | -18.87 | -20.63 | -16.59 | -16.68 | -18.56 |
| Highest S22 in high gain (dB) | -8 or less | -15.91 | -10.66 | -13.85 | -14.01 | -10.51 |
| NF in high gain (dB) | 3 or less | 2.36 | 2.00 | 2.76 | 1.87 | 2.86 |
| IIP3 in high gain (dBm) | -15 or more | -1.85 | -3.99 | -3.35 | -3.82 | -4.52 |
| Supply power in high gain (mW) | 30 or less, tt | 13.85 |  |  |  |  |
| Supply current in high gain (mA) | 7.0 or more, tt | 7.70 |  |  |  |  |
| Model gain against the transistors in high gain (dB) | 0.2 or less | 0.003 | 0.001 | 0.003 | 0.004 | 0.002 |
| Model NF against .noise in high gain (dB) | 0.2 or less | 0.020 | 0.016 | 0.024 | 0.018 | 0.021 |
| Model compression error to 3 dB in high gain (dB) | 0.5 or less | 0.052 | 0.028 | 0.054 | 0.056 | 0.016 |
| Model P1dB against the transistors in high gain (dB) | 1 or less | 0.147 | 0.029 | 0.084 | 0.022 | 0.001 |
| Model gain against S21 at 2.0 and 2.9 GHz in high gain (dB) | 2 or less | 0.017 | 0.011 | 0.026 | 0.022 | 0.011 |
| Model IIP3 against the transistors in high gain (dB) | 1.5 or less | 0.25 | 0.07 | 0.08 | 0.17 | 0.03 |
| Model gain through hg and en steps in high gain (dB) | 0.2 or less | 0.003 | 0.001 | 0.003 | 0.004 | 0.002 |
| Model time constants against the transistors in high gain (%) | 10 or less | 1.73 | 3.69 | 1.00 | 1.13 | 3.29 |
| lna_load's tank-port conductance in high gain (mS) | 0.074 to 0.42 | 0.178 | 0.233 | 0.135 | 0.121 | 0.248 |
| Gain 2 us after hg changes, from its final value (dB) | 0.5 or less | 0.0002 | 0.0006 | 0.0000 | 0.0000 | 0.0011 |
| Final gain after hg falls (dB) | 10 or more | 14.46 | 13.91 | 14.66 | 14.96 | 14.12 |
| Final gain after hg rises (dB) | 15 or more | 16.28 | 15.64 | 16.25 | 17.08 | 15.48 |
| Supply current in power-down (uA) | 1 or less, tt | 0.0018 |  |  |  |  |
| Gain 2 us after en rises, from its final value (dB) | 1 or less | 0.0018 | 0.0153 | 0.0003 | 0.0002 | 0.0199 |
| Gain 1 us after en rises, from its final value (dB) | 1 or less, stretch | 0.14 | 0.63 | 0.02 | 0.04 | 0.55 |
| Final gain after en rises (dB) | 10 or more | 14.46 | 13.92 | 14.66 | 14.96 | 14.13 |
| Supply current after en rises (mA) | 1 or more | 5.38 | 3.52 | 8.48 | 5.78 | 4.83 |
| Time constant after hg changes (us) | 0.5 or less | 0.25 | 0.29 | 0.21 | 0.19 | 0.34 |
| Time constant after en rises (us) | 1 or less | 0.46 | 0.64 | 0.33 | 0.38 | 0.59 |
| Lowest mu, lowest mu' in high gain | above 1 | 1.0000014, 1.00058 | 1.0000019, 1.00060 | 1.0000011, 1.00058 | 1.0000010, 1.00054 | 1.0000020, 1.00060 |
| M1 drain-source voltage in high gain (V), for information | | 0.67 | 0.55 | 0.76 | 0.64 | 0.65 |
| Highest S12 in high gain, 2.400 to 2.4835 GHz (dB), for information | | -29.27 | -30.03 | -28.53 | -28.92 | -29.15 |
| S21 flatness in high gain, 2.400 to 2.4835 GHz (dB), for information | | 0.27 | 0.50 | 0.10 | 0.10 | 0.58 |
| Input P1dB in high gain, transistors (dBm), for information | | -13.66 | -14.09 | -14.12 | -14.93 | -14.22 |

Every binding row of the specification is met, both stretch rows too, and so is every project row. High gain gives 15.51 dB (ff_hot_rchigh) to 17.10 dB (ff_cold), 1.35 to 2.11 dB over normal mode, and the highest S22 over the band is -10.09 dB or lower in normal mode and -10.51 dB or lower in high gain. The 16 dB aim of high gain is met at three corners. What bounds it at ss_cold and ff_hot_rchigh is the coil: in high gain the tank is loaded mostly by L_d's own Q-10 loss (about 1.3 mS at 5.02 nH) and by the 50 ohm load through the tap, and a larger spiral, whose loss would be lower, brings more capacitance to substrate than the tank can take with the tap near the geometric mean of the two modes (doc/design_notes.rst, Coil capacitance left out of the tank). Over 16 mismatch samples at ss_cold the supply current spreads from 2.93 to 4.05 mA with a sigma of 7.3% (3.52 mA nominal, a hand run of the powerup bench with `--samples 16` on both extracted cells), and the guaranteed gain's lowest sample is 13.34 dB there. Wake-up and the mode change were run without mismatch, so their figures are nominal. The supply power away from tt, S12 and M1's drain-source voltage are judged by no row. They are the values that the same run's benches print, in build/signoff/partrack_lna/spec/powerup/CORNER/run.log (power_mw), sparam/CORNER/post.log (s12_db, s12_band_db, s21_flatness_db), sparam/CORNER/run.log (vds_m1) and model/CORNER/command.log (transistor_p1db_dbm), with CORNER_hg_1 for high gain. mu reaches its lowest value at 10 MHz, where it tends to 1/|S22|, and mu' at 20 GHz; the lowest minima inside the sweep are printed too (mu 1.05 or more near 4.1 to 4.6 GHz in both modes). The model rows come from the model bench, which fits the real-number model's sets for both modes and power-down at each corner from its own runs of the extracted cells, and judges the model against those same transistor runs in the mode that the row gives: gain, NF, compression to 3 dB, P1dB, band at 2.0 and 2.9 GHz, IIP3, the states of a run through hg and en, and the time constants (doc/datasheet.rst, Real-number model). The five planted model faults of tests/faults/model each miss at least one of these rows at tt (runs/model_faults.md).

The datasheet, doc/datasheet.rst, gives these figures with the records below, the trims, the supply, the model and what was not run. Its corner tables are doc/datasheet_figures.rst, written by `make datasheet-table` from the last `make signoff`, and its plots in doc/plots/ by `make plots`.

The drawn core alone is judged by `signoff run signoff/lna_core.toml`: zero DRC errors (KLayout deck and Magic's full rules), an LVS match against the schematic without wire loads, the capacitance-only extraction, the LEF abstract (its size, each pin on its own net's metal and every other piece of metal under an obstruction), and the rows core_current (supply current of lna_core after a ramp, benches/core.sp, 3.51 to 8.46 mA at the five corners) and core_current_hg (7.68 mA at tt in high gain, 7.0 mA or more). The core is 370.2 by 187.5 um (lna_core.area_um2 of that run, 69416 um^2; doc/lna_core_layout.png), most of it the 60 pF of supply decoupling and the PMOS mirror. MA and its cascode are split in halves on either side of MB and MBC, and MP1 in halves on either side of MP2, so each pair shares its centroid.

The drawn load alone is judged by `signoff run signoff/lna_load.toml` in the same way, with its row load_conductance on benches/load.sp (0.781 to 0.940 mS at the five corners, 0.62 to 1.13 mS). lna_load is 44.7 by 20.8 um (lna_load.area_um2, 928 um^2; doc/lna_load_layout.png): C_a and C_b side by side over Rdeq, MDQ in its own well under R_tap, a substrate ring on vss, tank and rfout on met4 and met5. The coils stay outside both cells as lumped models.

Records made outside CI are in runs/. Each is one make target that runs `signoff sim` on runs/records.toml with `--at` sweeps and `--samples`, one simulation at a time on 3 cores, into build/records/TARGET/, and then scripts/record_tables.py, which writes the record's tables from the spec/values.csv of those runs. runs/records.toml includes signoff/partrack_lna.toml and adds the 28 crossings as corners, the benches of the supply impedance, the 1 MHz stability grid and the S21 peak, and rows without a limit for figures that no row of the specification holds (vds_m1, vgs_m1, the two IIP3 sides and the two-tone gain). `make signoff` never reads it.

A record target refuses to start on a work tree with uncommitted changes. The record names the revision it was made on, the commands that made it and what was not run. Every figure is judged by the rows that hold in its mode and at its corner. Normal mode is judged by the rows without `at`, high gain by the rows at hg 1 and power-down by the rows at en 0, and a row with `corners` only at those corners. ✗ marks a figure that misses a row and ○ one that misses a stretch row only. A run that fails reads failed in its cells and is listed with its reason, and the target then exits with an error. signoff writes no value of a row that one of its runs failed, so in that case the formatter takes the other runs' figures from the lines that signoff printed, to five significant digits, and says so in the record.

| Record | Make target | What it holds |
|---|---|---|
| runs/crossings.md | `make crossings` | sparam, powerup and tone2 at 28 crossings of process, temperature, supply and passives, in normal mode and in high gain |
| runs/supply_sweep.md | `make supply-sweep` | supply current and power at 1.7, 1.8 and 1.9 V at tt and ff_cold, in both modes |
| runs/iip3_mismatch.md | `make iip3-mismatch` | IIP3 at ff_cold, nominal and the lowest and highest of 16 mismatch samples |
| runs/iip3_extracted.md | `make iip3-extracted` | IIP3 of the extracted core at tt, both sides and the two-tone gain, in both modes |
| runs/pad_sweep.md | `make pad-sweep` | S11, S21, Q_s and mu with the input pad's estimate 30% lower and higher, for L_g from 13 to 17 nH |
| runs/trim_sweep.md | `make trim-sweep` | S21 peak, S21, S11, S22, mu, mu', V_GS of M1, NF and IIP3 at every tank and bias code at the five corners, in normal mode |
| runs/trim_sweep_hg.md | `make trim-sweep-hg` | the same in high gain |
| runs/supply_impedance.md | `make supply-impedance` | the peak of the impedance between the chip's vdd and vss, its frequency, and the impedance at six frequencies, at the five corners |
| runs/stability_fine.md | `make stability-fine` | lowest mu and mu' from 4 to 8 GHz on a 1 MHz grid, and their frequencies, at tank codes 0, 4 and 7 in both modes |
| runs/leakage.md | `make leakage` | supply current in power-down (en 0) at the five corners and the 28 crossings |
| runs/model_curves.md | `make model-curves` | the model bench at the five corners in both modes: the model's errors against the transistors, its compression from -40 to +5 dBm against the whole transistor sweep, and its two-tone slopes |
| runs/model_faults.md | `make model-faults` | each planted fault of the model (tests/faults/model) on a copy at tt in both modes, against the model rows |

The last two are written by scripts/model_curves.py and by the Makefile.

The records used to be written by a script each, which searched and summed up more than the short form does. These parts were dropped:

| Record | Left out |
|---|---|
| runs/crossings.md | the design aim of -10 dB on S11, which is no row, and the summary of the misses by figure (every miss is listed instead) |
| runs/supply_sweep.md | the change of the current from 1.7 to 1.9 V as a share of its 1.8 V value, and its verdict against the 5% aim |
| runs/pad_sweep.md | the choice of the L_g that suits each pad (the table holds every L_g, so the choice can be read from it) |
| runs/iip3_mismatch.md | the sigma over the samples, and the samples of the two IIP3 sides and the two-tone gain |
| runs/trim_sweep.md, runs/trim_sweep_hg.md | the findings, the code that puts the S21 peak nearest 2.44 GHz at each corner, and the ranges over the codes by corner |
| runs/supply_impedance.md | the Q of the resonance from its half-power width, the count of local maxima, and the CSV files of the impedance (the plot reads the runs' sweeps) |
| runs/stability_fine.md | the comparison with the 10 MHz grid of the sparam bench and the count of local minima |
| runs/leakage.md | the findings, which the range table replaces |

## Sign-off

The project needs the `signoff` command, which judges what the project has built: it runs the benches at the corners and with mismatch samples, holds each figure to the specification's limits and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. lna_core, lna_load and partrack_lna each end in SIGNOFF PASS, with every row on the extracted layouts and the four planted faults of partrack_lna (startup_drain, deq_quarter, deq_gate_inverted, hg_arm_inverted) and the one of lna_core (replica_net) caught. The two drawn cells are also judged on the LEF abstract that Magic writes beside each GDS (build/layout/lna_core.lef and lna_load.lef). signoff/pending keeps the supply sensitivity of the bias, an aim of the architecture and no row, out of reach of this bias after four attempts (doc/design_notes.rst). The limits are an unchanged copy of the locked file signoff/partrack_lna.limits.toml.

## Running

The machine must have ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog (iverilog and vvp), the sky130A PDK under $PDK_ROOT, Tcl, Python 3 with its venv module (python3-venv on Debian), and `signoff`. Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics, draws both cells and runs every bench at the typical corner, printing its figures |
| `make test` | the measurement and record tests, then `signoff run` on every configuration in signoff/ (the drawn cells' DRC, LVS and extraction among them), then the pending list |

Both start by creating a virtual environment in build/venv with the python3 found on PATH (`make BASE_PYTHON=...` names another) and installing pytest, NumPy and matplotlib into it from PyPI. This is done once, and `make clean` removes it with the rest of build/. A distribution's own python3 refuses installs outside such an environment. Make puts build/venv/bin first on PATH for everything it runs, so the benches' post commands, which call python3, find the packages, while `signoff` keeps its own Python. To run `signoff` by hand, put the environment first on PATH in the same way, for example `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/partrack_lna.toml sparam --corner tt`. `.ci/run` installs the rest that CI uses (python3-venv where the ensurepip module is missing) and calls `make test`.

`.ci/run` took 23 min 28 s on 8 cores on a clean clone of revision 3e72d8e with an empty HOME: 1 min 50 s for the 243 tests, then `make signoff`, in which the spec check of partrack_lna took 20 min 28 s with its benches side by side. The wall time of one run of each bench, from the first to the last file of its run folder in that CI run, was:

| Bench | Runs | Time a run (s) |
|---|---|---|
| sparam | 10 corners and modes, and 48 mismatch samples | 1 to 5 |
| noise | 10 | 1 |
| tone2 | 10 | 26 to 44 |
| amplify | 5 | 918 to 984 |
| powerup | 7, and 16 mismatch samples | 2 to 5 |
| model | 10 | 226 to 341 |
| mode_settle | 5 | 129 to 152 |
| wake | 5 | 74 to 89 |
| load | 10 | under 1 |
| core (lna_core.toml) | 6 | 8 in all (its spec check) |

The runs share the cores, so each takes longer than alone. The model bench runs its own ngspice decks four at a time, and alone it takes 136 s a run at tt. amplify, a transient of 1.56 us from every node at zero with the supply ramp, is the longest.

## Ports of lna

| Port | Direction | Use |
|---|---|---|
| rfin | input | antenna side of L_g, 50 ohm |
| rfout | output | 50 ohm, AC-coupled by the tap |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | chip ground: decoupling, bias, trim switches, substrate |
| vss_rf | ground | return of L_s and of the input pad's ESD, on its own pin with two downbonds |
| vss_tap | ground | return of the tap's shunt capacitor, on its own pin and bond |
| tank_trim0..2 | static input | tank capacitor code, binary, default 4 |
| bias_trim0..2 | static input | bias resistor code, binary, default 4 |
| hg | static input | high gain when high, default low |
| en | static input | enable, power-down when low, default high |

The trim and mode pins are CMOS levels on vss, driven by the SoC, and stay static while the amplifier receives. The defaults are the codes at which the rows are judged. The cell holds no pull-ups or pull-downs, so every static pin must be driven while vdd is up: a pull-up on en would draw its current in power-down, against the 1 uA budget, and a floating en leaves the amplifier neither on nor off. With en at mid-rail (0.9 V) the supply current reads 5.05 mA at tt and 6.27 mA at ff_hot, against 5.38 and 8.48 mA with en high (hand runs of the powerup bench on both extracted cells, not recorded).

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics lna_core (with lna_gm, lna_bias, lna_startup, lna_trim) and lna_load; the subcell symbols come from xschem/make_symbol.tcl (`make symbols`) |
| spice/ | hand-written lna and coil levels, gate_resistance.spice, written by scripts/gate_resistance.py, and load_coil.spice, L_d and its capacitance written by scripts/load_coil.py |
| benches/ | ngspice decks sparam, noise, tone2, amplify, powerup, mode_settle (hg toggled both ways) and wake (en rising with the supply up), package.spice with the pads' bonds and the trim and mode drivers that they share, supply_bonds.spice with the supply bondwires, core.sp, the bench of lna_core alone, load.sp, the bench of lna_load alone, compress.sp (one-tone sweep of the model bench) and settle_tc.sp (the mode steps with no tone, for the model's time constants), model.py (the model bench, a command), and supply_impedance.sp and sparam_fine.sp of the records |
| layout/ | lna_core.tcl and lna_load.tcl, the Magic scripts that draw the two cells with the kit's device generators and write their GDS and LEF (`make layout`), and lna_core_png.py for their pictures (`make layout-png`) |
| scripts/ | record_tables.py, the formatter of the records in runs/, model_curves.py behind the model record and the datasheet's model tables, plots.py and datasheet_table.py for the datasheet's plots (`make plots`) and corner table (`make datasheet-table`), gate_resistance.py, which writes spice/gate_resistance.spice from the drawn fingers (`make gate-resistance`), and load_coil.py, which writes spice/load_coil.spice from the spiral's geometry and the kit's metal figures (`make load-coil`) |
| runs/ | records made outside CI, failures too, and records.toml, the configuration of their runs |
| measure/ | Python measurements: S-parameters and mu, two-tone IIP3, one-tone gain, gain in tone bursts around a mode change, noise figure, the compression fit of the model, the band fit of its sections, the time constants of the mode steps, and fine_stability.py and s21_peak.py, the posts of the sparam_fine and sparam_peak benches of runs/records.toml |
| model/ | lna_model.sv, the real-number model, and lna_model_tb.sv, the testbench that the model bench and the model record run in Icarus |
| tests/ | tests of the measurements, the model, the records' formatter and readers and the plots' inputs, their inputs in tests/cases/, the planted fault patches of signoff in tests/faults/ and those of the model in tests/faults/model/ |
| signoff/ | the sign-off configurations (partrack_lna for the whole amplifier, lna_core and lna_load for the drawn cells), the locked limits and the pending list |
| doc/ | datasheet.rst with datasheet_figures.rst and plots/, design_review.rst (faults found in the plan and their fixes), design_notes.rst (failures met while designing), lna_core_layout.png and lna_load_layout.png |

The xschem netlists are written twice into build/: build/sim with the wire-load and bottom-plate capacitors for simulation, and build/lvs without them. The GDS and the LEF abstract of both cells go to build/layout/. Every bench simulates lna_core and lna_load from their extraction; `signoff sim ... --schematic` forces the schematics.
