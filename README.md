# partrack-lna

partrack-lna is the 2.4 GHz low-noise amplifier of an industrial wireless sensor-node receiver on SKY130. It is a single-ended cascode with inductive source degeneration between a 50 ohm antenna port and a 50 ohm mixer port, and it must hold an IIP3 of -10 dBm or better at 10 dB of gain from -40 to 105 C and from 1.7 to 1.9 V.

What sets it apart is the bias. A fixed gate bias lets the input device lose overdrive when the part is slow and cold, and gain and IIP3 then fall together. Here a beta multiplier whose unit device is a replica of two 2.5 um fingers of the input device M1 holds the transconductance of that pair constant, and M1 (20 such fingers) mirrors it through a 51 kohm res_high_po gate feed. The replicas sit under cascodes of their own on the same cascode bias as M1, so they see M1's drain-source voltage, and that voltage no longer follows vdd. The input loop is sized for a Q_s near 2.25, which bounds the gate-source swing (Q_s times the source voltage) and so the third-order product.

Two static pins give the modes of a sensor-node receiver. hg selects high gain: a fourth arm on the bias resistor raises M1's current about 1.5 times, a resistor arm keeps M1's drain-source voltage, and the de-Q resistor is switched off the tank, for 0.67 to 1.10 dB more gain across the corners and a little less noise (Results). en low powers the amplifier down to leakage: the PMOS mirror's gate goes to vdd, nbias and vcas to vss, and the start-up's kick is held off until en rises again, when it starts the bias as at power-up.

## Block diagram

```
 rfin --- Lg 14.5 nH (Q 10, board, input bond in it)        vdd (1 nH bond)
           |                                                |
          in (pad: 100 fF ESD, 40 fF wire, to vss_rf)
           |
          Rg 7.4 ohm (M1's gate resistance)       Ld 3.5 nH spiral (Q 10, 100 fF to substrate at each end)
           |                                                |
   +-------|--------------- lna_core -----------------------|----+
   |      Cblk 3.9 pF (top plate on the gate)        tank --+----|---- lna_load
   |       |                                                |    |     Rdeq 1.5 kohm, de-Q switch to vdd (open when hg)
   |     gate --- M1 50/0.15 --- M2 100/0.15 ---------------+    |     Ca 1.06 pF --- rfout (pad, 100 fF)
   |       |      20 x 2.5 um     gate on vcas                   |     Cb 0.8 pF + Rtap 3 ohm --- vss_tap (1 nH bond)
   |     Rfeed 51 k              trim bank on tank               |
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

Every figure below comes from the extracted layout of lna_core (capacitance only) together with the schematic of lna_load, which is not drawn yet, and the lumped coils, pads and bonds of spice/lna.spice and benches/package.spice, with M1's gate resistance at the core's input. They are from the run `signoff run signoff/partrack_lna.toml`, which `make test` calls and which writes build/signoff/partrack_lna/spec/table.md and values.csv. signoff marks these rows "met on the schematic" because lna_load is still a schematic; each run's cells.spice holds the extracted lna_core. All corners are at the default trim codes.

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
| S21 at 2.44 GHz (dB) | 10 or more (11, project row) | 13.39 | 12.73 | 13.76 | 14.17 | 12.88 |
| Gain spread across corners (dB) | 3 or less | 1.45 | | | | |
| S21 over 16 mismatch samples at tt, lowest (dB) | 10 or more | 12.85 | | | | |
| Highest S11, 2.400 to 2.4835 GHz (dB) | -8 or less | -19.31 | -19.95 | -18.92 | -19.01 | -21.70 |
| Lowest mu, 10 MHz to 20 GHz | above 1 | 1.0000033 | 1.0000042 | 1.0000025 | 1.0000024 | 1.0000044 |
| Lowest mu', 10 MHz to 20 GHz | above 1 | 1.00058 | 1.00061 | 1.00055 | 1.00053 | 1.00059 |
| NF at 2.44 GHz, 290 K source (dB) | 4 or less (stretch 3) | 2.46 | 2.10 | 2.84 | 1.93 | 2.98 |
| IIP3, 2.440 and 2.460 GHz tones (dBm) | -10 or more (stretch -7) | -3.79 | -6.07 | -2.05 | -4.46 | -4.95 |
| Gain of a tone after power-up (dB) | 10 or more | 13.34 | 12.55 | 13.73 | 14.13 | 12.70 |
| Supply current after a 10 us ramp (mA) | 1 or more | 3.49 | 2.29 | 5.52 | 3.74 | 3.15 |
| Same, 16 mismatch samples at tt, lowest (mA) | 1 or more | 2.86 | | | | |
| Supply power (mW) | 30 or less, tt | 6.29 | 3.89 | 10.50 | 6.36 | 5.35 |
| Model gain (dB), real-number model | 10 or more (11, project row) | 13.39 | 12.71 | 13.75 | 14.17 | 12.87 |
| Model IIP3 against the transistors (dB) | 1.5 or less | 0.09 | 0.17 | 0.11 | 0.10 | 0.08 |
| Q_s (project row) | 2.0 to 2.5 | 2.20 | 2.20 | 2.20 | 2.16 | 2.17 |
| lna_load's tank-port conductance (mS), schematic (project row) | 0.55 to 1.0 | 0.767 | 0.782 | 0.768 | 0.826 | 0.785 |
| S22 at 2.44 GHz (dB), for information | | -17.29 | -18.11 | -12.58 | -12.75 | -18.54 |
| S12 at 2.44 GHz (dB), for information | | -27.52 | -28.00 | -27.19 | -27.49 | -27.48 |
| M1 drain-source voltage (V), for information | | 0.60 | 0.44 | 0.75 | 0.58 | 0.62 |

High gain (hg high), power-down (en low), mode change and wake-up, the project's own rows:

| Figure | Limit | tt | ss_cold | ff_hot | ff_cold | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz in high gain (dB) | 15 or more, out of reach | 14.37 | 13.70 | 14.43 | 15.27 | 13.67 |
| Highest S11 in high gain (dB) | -8 or less | -20.95 | -21.92 | -19.49 | -20.36 | -20.42 |
| Lowest mu, lowest mu' in high gain | above 1 | 1.0000033, 1.00057 | 1.0000043, 1.00059 | 1.0000025, 1.00056 | 1.0000025, 1.00052 | 1.0000044, 1.00058 |
| NF in high gain (dB) | 3 or less | 2.39 | 2.03 | 2.79 | 1.88 | 2.91 |
| IIP3 in high gain (dBm) | -15 or more | -2.28 | -6.05 | -0.20 | -2.79 | -4.28 |
| Supply power in high gain (mW) | 30 or less, tt | 9.44 | | | | |
| Supply current in high gain (mA) | 4.5 or more, tt | 5.25 | | | | |
| Model IIP3 against the transistors in high gain (dB) | 1.5 or less | 0.03 | 0.12 | 0.01 | 0.22 | 0.08 |
| lna_load's tank-port conductance in high gain (mS), schematic | 0.08 to 0.45 | 0.201 | 0.283 | 0.172 | 0.127 | 0.312 |
| Gain 2 us after hg changes, from its final value (dB) | 0.5 or less | 0.0002 | 0.0010 | 0.0001 | 0.0000 | 0.0019 |
| Final gain after hg falls, after hg rises (dB) | 10 or more, 15 or more (out of reach) | 13.37, 14.35 | 12.69, 13.66 | 13.75, 14.42 | 14.15, 15.25 | 12.85, 13.65 |
| Supply current in power-down (uA) | 1 or less, tt | 0.0005 | | | | |
| Gain 2 us after en rises, from its final value (dB) | 1 or less | 0.0018 | 0.0139 | 0.0004 | 0.0002 | 0.0202 |
| Gain 1 us after en rises, from its final value (dB) | 1 or less, stretch | 0.12 | 0.52 | 0.02 | 0.04 | 0.51 |
| Final gain after en rises (dB) | 10 or more | 13.37 | 12.69 | 13.74 | 14.15 | 12.85 |
| Supply current after en rises (mA) | 1 or more | 3.49 | 2.29 | 5.52 | 3.74 | 3.15 |
| Time constant after hg changes, after en rises (us) | 0.5 or less, 1 or less | 0.26, 0.55 | 0.31, 0.75 | 0.22, 0.40 | 0.20, 0.45 | 0.35, 0.73 |
| S22 in high gain (dB), for information | | -15.29 | -14.79 | -12.35 | -12.18 | -15.36 |

Every binding row of the specification is met, both stretch rows too, and so is every project row but two. S21 in high gain, and the final high-gain gain of the mode-change bench that measures the same thing, reach 15 dB at ff_cold only and stay 0.6 to 1.3 dB under it at the other corners: M1's transconductance saturates near 22 mS at L 0.15 um, and three attempts (runs/hg_attempts.md) reach 13.70 dB at best at their worst corner. Both rows are recorded as out of reach (doc/design_notes.rst, High-gain step far short of its budget). The supply power away from tt, S22, S12 and M1's drain-source voltage are judged by no row. They are the values that the same run's benches print, in build/signoff/partrack_lna/spec/powerup/CORNER/run.log (power_mw), sparam/CORNER/post.log (s22_db, s12_db) and sparam/CORNER/run.log (vds_m1), with CORNER_hg_1 for high gain. mu reaches its lowest value at 10 MHz, where it tends to 1/|S22|, and mu' at 20 GHz; the lowest minima inside the sweep are printed too (mu near 4.6 to 5.1 GHz, 1.09 or more). The model rows come from the model bench, which fits the real-number model at each corner from its own runs of the extracted core (doc/datasheet.rst, Real-number model).

The datasheet, doc/datasheet.rst, gives these figures with the records below, the trims, the supply, the model and what was not run. Its corner tables are doc/datasheet_figures.rst, written by `make datasheet-table` from the last `make signoff`, and its plots in doc/plots/ by `make plots`.

The drawn core alone is judged by `signoff run signoff/lna_core.toml`: zero DRC errors (KLayout deck and Magic's full rules), an LVS match against the schematic without wire loads, the capacitance-only extraction, and the rows core_current (supply current of lna_core after a ramp, benches/core.sp, 2.27 to 5.47 mA at the five corners) and core_current_hg (5.19 mA at tt in high gain, 4.5 mA or more). The core is 362.5 by 158.2 um (lna_core.area_um2 of that run, 57341 um^2; doc/lna_core_layout.png), most of it the 60 pF of supply decoupling.

Records made outside CI are in runs/, each written by a script under scripts/ that its first line names:

| Record | Make target | What it holds |
|---|---|---|
| runs/crossings.md | `make crossings` | sparam, powerup and tone2 at 28 crossings of process, temperature, supply and passives, in normal mode and in high gain, each judged by its own rows |
| runs/supply_sweep.md | `make supply-sweep` | core current at 1.7, 1.8 and 1.9 V at tt and ff_cold |
| runs/iip3_mismatch.md | `make iip3-mismatch` | IIP3 over 16 mismatch samples at ff_cold |
| runs/iip3_extracted.md | `make iip3-extracted` | IIP3 of the extracted core at tt |
| runs/pad_sweep.md | `make pad-sweep` | the match with the input pad's estimate 30% lower and higher, and the L_g that suits each |
| runs/trim_sweep.md | `make trim-sweep` | S21, S11, mu, NF and IIP3 at every tank and bias code at the five corners, in normal mode |
| runs/trim_sweep_hg.md | `make trim-sweep-hg` | the same in high gain, judged by the high-gain rows |
| runs/supply_impedance.md | `make supply-impedance` | impedance between the chip's vdd and vss against frequency at the five corners |
| runs/stability_fine.md | `make stability-fine` | mu and mu' from 4 to 8 GHz on a 1 MHz grid at tank codes 0, 4 and 7, in both modes |
| runs/leakage.md | `make leakage` | supply current in power-down (en 0) at the five corners and the 28 crossings |
| runs/model_compression.md | `make model-compression` | the model's compression curve and P1dB at the five corners, against the transistors |
| runs/model_slope.md | `make model-slope` | two-tone slopes of the model from -50 to -20 dBm per tone |
| runs/hg_attempts.md | `make hg-attempts` | S21, S11 and NF in high gain at the five corners for three attempts at the high-gain rows, on the schematic, with each attempt also in runs/hg_attempt_NAME.md |

## Sign-off

The project needs the `signoff` command, which judges what the project has built: it runs the benches at the corners and with mismatch samples, holds each figure to the specification's limits and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. lna_core signs off with SIGNOFF PASS. partrack_lna stands OPEN with two project rows of the high-gain mode (s21_hg and mode_settle_hg) that three recorded attempts show out of reach, each listed in signoff/pending with its best figure; every other row, the three planted faults and the lock pass. signoff/pending also keeps the supply sensitivity of the bias, an aim of the architecture and no row, out of reach of this bias after four attempts (doc/design_notes.rst). The limits are an unchanged copy of the locked file signoff/partrack_lna.limits.toml.

## Running

The machine must have ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog (iverilog and vvp), the sky130A PDK under $PDK_ROOT, Tcl, Python 3 with NumPy, matplotlib and pytest, and `signoff`. Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics, draws the core and runs every bench at the typical corner, printing its figures |
| `make test` | the measurement and record tests, then `signoff run` on every configuration in signoff/ (the drawn core's DRC, LVS and extraction among them), then the pending list |

Both install NumPy, matplotlib and pytest from PyPI where they are missing. `.ci/run` installs the rest that CI uses and calls `make test`.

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

The trim and mode pins are CMOS levels on vss, driven by the SoC, and stay static while the amplifier receives.

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics lna_core (with lna_gm, lna_bias, lna_startup, lna_trim) and lna_load; the subcell symbols come from xschem/make_symbol.tcl (`make symbols`) |
| spice/ | hand-written lna and coil levels, and gate_resistance.spice, written by scripts/gate_resistance.py |
| benches/ | ngspice decks sparam, noise, tone2, amplify, powerup, mode_settle (hg toggled both ways) and wake (en rising with the supply up), package.spice with the pads' bonds and the trim and mode drivers that they share, supply_bonds.spice with the supply bondwires, core.sp, the bench of lna_core alone, load.sp, the bench of lna_load alone, compress.sp (one-tone sweep of the model bench) and settle_tc.sp (the mode steps with no tone, for the model's time constants), model.py (the model bench, a command), and supply_impedance.sp and sparam_fine.sp of the records |
| layout/ | lna_core.tcl, the Magic script that draws the core with the kit's device generators (`make layout`), and lna_core_png.py for its picture (`make layout-png`) |
| scripts/ | the scripts behind the records in runs/, the datasheet's plots (plots.py) and its corner table (datasheet_table.py), and gate_resistance.py, which writes spice/gate_resistance.spice from the drawn fingers (`make gate-resistance`) |
| runs/ | records made outside CI, failures too |
| measure/ | Python measurements: S-parameters and mu, two-tone IIP3, one-tone gain, gain in tone bursts around a mode change, noise figure, the compression fit of the model and the time constants of the mode steps |
| model/ | lna_model.sv, the real-number model, and lna_model_tb.sv, the testbench that the model bench and the records run in Icarus |
| tests/ | tests of the measurements, the model, the records' readers and the plots' inputs, their inputs in tests/cases/, and the planted fault patches in tests/faults/ |
| signoff/ | the sign-off configurations (partrack_lna for the whole amplifier, lna_core for the drawn core), the locked limits and the pending list |
| doc/ | datasheet.rst with datasheet_figures.rst and plots/, design_review.rst (faults found in the plan and their fixes), design_notes.rst (failures met while designing), lna_core_layout.png |

The xschem netlists are written twice into build/: build/sim with the wire-load and bottom-plate capacitors for simulation, and build/lvs without them. The core's GDS goes to build/layout/. Every bench simulates lna_core from its extraction; `signoff sim ... --schematic` forces the schematic.
