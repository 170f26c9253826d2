# partrack-lna

partrack-lna is the 2.4 GHz low-noise amplifier of an industrial wireless sensor-node receiver on SKY130. It is a single-ended cascode with inductive source degeneration between a 50 ohm antenna port and a 50 ohm mixer port, and it must hold an IIP3 of -10 dBm or better at 10 dB of gain from -40 to 105 C and from 1.7 to 1.9 V.

What sets it apart is the bias. A fixed gate bias lets the input device lose overdrive when the part is slow and cold, and gain and IIP3 then fall together. Here a beta multiplier whose unit device is a replica of one 5 um finger of the input device M1 holds the transconductance of that finger constant, and M1 (10 such fingers) mirrors it through a 51 kohm res_high_po gate feed. The replicas sit under cascodes of their own on the same cascode bias as M1, so they see M1's drain-source voltage, and that voltage no longer follows vdd. The input loop is sized for a Q_s near 2.25, which bounds the gate-source swing (Q_s times the source voltage) and so the third-order product.

## Block diagram

```
 rfin --- Lg 15 nH (Q 10, board, input bond in it)        vdd (1 nH bond)
           |                                                |
          in (pad: 100 fF ESD, 40 fF wire, to vss_rf)       Ld 3.5 nH spiral (Q 10, 100 fF to substrate at each end)
           |                                                |
   +-------|--------------- lna_core -----------------------|----+
   |      Cblk 3.9 pF (top plate on the gate)        tank --+----|---- lna_load
   |       |                                                |    |     Rdeq 1.6 kohm to vdd
   |     gate --- M1 50/0.15 --- M2 100/0.15 ---------------+    |     Ca 1.0 pF --- rfout (pad, 100 fF)
   |       |                      gate on vcas                   |     Cb 0.8 pF + Rtap 3 ohm --- vss_tap (1 nH bond)
   |     Rfeed 51 k              trim bank on tank               |
   |       |                                                     |
   |     beta multiplier on replicas of M1 and M2 fingers,       |
   |     vcas, Rb trimmed by bias_trim, start-up,                |
   |     20 pF + 40 pF (damped) + 3.6 pF on vcas, MIM only       |
   +--------------|------------------------------|---------------+
                 src                            vss (1 nH bond)
                  |
                  Ls 0.3 nH on chip (Q 10)
                  |
                vss_rf (pad) --- two 1 nH downbonds at Q 10, k 0.3, to the paddle
```

Each loop returns on its own ground. The input pad's ESD, L_s and its downbonds use vss_rf, the tap's shunt capacitor uses vss_tap, and the decoupling, bias, trim switches and substrate use vss. With the input pad returned to vss, whose bond also carries the output current, mu fell to 0.80 at 1.78 GHz (see doc/design_notes.rst).

## Results

Every figure below comes from the extracted layout of lna_core (capacitance only) together with the schematic of lna_load, which is not drawn yet, and the lumped coils, pads and bonds of spice/lna.spice and benches/package.spice. They are from the run `signoff run signoff/partrack_lna.toml`, which `make test` calls and which writes build/signoff/partrack_lna/spec/table.md and values.csv. signoff marks these rows "met on the schematic" because lna_load is still a schematic; each run's cells.spice holds the extracted lna_core. All corners are at the default trim codes.

| Corner | Process | vdd (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 25 | nominal |
| ss_cold | ss | 1.7 | -40 | high |
| ff_hot | ff | 1.9 | 105 | low |
| ff_cold | ff | 1.7 | -40 | low |
| ff_hot_rchigh | ff | 1.7 | 105 | high |

| Figure | Limit | tt | ss_cold | ff_hot | ff_cold | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 10 or more | 13.37 | 12.82 | 12.61 | 13.43 | 12.31 |
| Gain spread across corners (dB) | 3 or less | 1.12 | | | | |
| S21 over 16 mismatch samples at tt, lowest (dB) | 10 or more | 12.85 | | | | |
| Highest S11, 2.400 to 2.4835 GHz (dB) | -8 or less | -19.75 | -20.90 | -16.94 | -17.39 | -20.35 |
| Lowest mu, 10 MHz to 20 GHz | above 1 | 1.0000029 | 1.0000037 | 1.0000022 | 1.0000021 | 1.0000039 |
| Lowest mu', 10 MHz to 20 GHz | above 1 | 1.00048 | 1.00051 | 1.00049 | 1.00046 | 1.00052 |
| NF at 2.44 GHz, 290 K source (dB) | 4 or less (stretch 3) | 2.36 | 2.02 | 2.81 | 1.89 | 2.95 |
| IIP3, 2.440 and 2.460 GHz tones (dBm) | -10 or more (stretch -7) | -4.72 | -7.01 | 2.69 | -3.45 | -3.29 |
| Gain of a tone after power-up (dB) | 10 or more | 13.31 | 12.65 | 12.59 | 13.40 | 12.21 |
| Supply current after a 10 us ramp (mA) | 1 or more | 3.29 | 2.16 | 6.56 | 3.71 | 3.57 |
| Same, 16 mismatch samples at tt, lowest (mA) | 1 or more | 2.66 | | | | |
| Supply power (mW) | 30 or less, tt | 5.91 | 3.67 | 12.47 | 6.31 | 6.06 |
| Model gain (dB), real-number model | 10 or more | 13.37 | 12.81 | 12.61 | 13.43 | 12.30 |
| Model IIP3 against the transistors (dB) | 1.5 or less | 0.20 | 0.25 | 0.08 | 0.30 | 0.10 |
| Q_s (project row) | 2.0 to 2.5 | 2.21 | 2.22 | 2.30 | 2.21 | 2.28 |
| M1 drain-source voltage (V), for information | | 0.58 | 0.42 | 0.76 | 0.57 | 0.64 |

Every binding row is met. The stretch row on IIP3 is missed at ss_cold by 0.01 dB. The supply power away from tt and M1's drain-source voltage are judged by no row. They are the values that the same run's benches print, in build/signoff/partrack_lna/spec/powerup/CORNER/run.log (power_mw) and sparam/CORNER/run.log (vds_m1). mu reaches its lowest value at 10 MHz, where it tends to 1/|S22|, and mu' at 20 GHz, as the sparam measurement prints in sparam/CORNER/post.log. The model rows come from the model bench, which fits the real-number model at each corner from its own runs of the extracted core (doc/datasheet.rst, Real-number model).

The datasheet, doc/datasheet.rst, gives these figures with the records below, the trims, the supply, the model and what was not run. Its corner table is doc/datasheet_figures.rst, written by `make datasheet-table` from the last `make signoff`, and its plots in doc/plots/ by `make plots`.

The drawn core alone is judged by `signoff run signoff/lna_core.toml`: zero DRC errors (KLayout deck and Magic's full rules), an LVS match against the schematic without wire loads, the capacitance-only extraction, and the row core_current (supply current of lna_core after a ramp, benches/core.sp) at the five corners. The core is 362.5 by 158.2 um (lna_core.area_um2 of that run, 57341 um^2; doc/lna_core_layout.png), most of it the 60 pF of supply decoupling.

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
| runs/hg_attempts.md | `make hg-attempts` | S21, S11 and NF in high gain at the five corners for three attempts at the high-gain rows, on the schematic |

## Sign-off

The project needs the `signoff` command, which judges what the project has built: it runs the benches at the corners and with mismatch samples, holds each figure to the specification's limits and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. partrack_lna stands OPEN with one listed miss, the planted de-Q fault that model_gain does not catch (doc/design_notes.rst); lna_core signs off with SIGNOFF PASS. signoff/pending also keeps the supply sensitivity of the bias, 5.7% at ff_cold against a 5% aim of the architecture and out of reach of this bias after three attempts. The limits are an unchanged copy of the locked file signoff/partrack_lna.limits.toml.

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

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics lna_core (with lna_gm, lna_bias, lna_startup, lna_trim) and lna_load; the subcell symbols come from xschem/make_symbol.tcl (`make symbols`) |
| spice/ | hand-written lna and coil levels |
| benches/ | ngspice decks sparam, noise, tone2, amplify, powerup, package.spice with the pads' bonds and the trim drivers that they share, supply_bonds.spice with the supply bondwires, core.sp, the bench of lna_core alone, compress.sp (one-tone sweep of the model bench), model.py (the model bench, a command), and supply_impedance.sp and sparam_fine.sp of the records |
| layout/ | lna_core.tcl, the Magic script that draws the core with the kit's device generators (`make layout`), and lna_core_png.py for its picture (`make layout-png`) |
| scripts/ | the scripts behind the records in runs/, the datasheet's plots (plots.py) and its corner table (datasheet_table.py) |
| runs/ | records made outside CI, failures too |
| measure/ | Python measurements: S-parameters and mu, two-tone IIP3, one-tone gain, noise figure, and the compression fit of the model |
| model/ | lna_model.sv, the real-number model, and lna_model_tb.sv, the testbench that the model bench and the records run in Icarus |
| tests/ | tests of the measurements, the model, the records' readers and the plots' inputs, their inputs in tests/cases/, and the planted fault patches in tests/faults/ |
| signoff/ | the sign-off configurations (partrack_lna for the whole amplifier, lna_core for the drawn core), the locked limits and the pending list |
| doc/ | datasheet.rst with datasheet_figures.rst and plots/, design_review.rst (faults found in the plan and their fixes), design_notes.rst (failures met while designing), lna_core_layout.png |

The xschem netlists are written twice into build/: build/sim with the wire-load and bottom-plate capacitors for simulation, and build/lvs without them. The core's GDS goes to build/layout/. Every bench simulates lna_core from its extraction; `signoff sim ... --schematic` forces the schematic.
