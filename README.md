# partrack-lna

partrack-lna is the 2.4 GHz low-noise amplifier of an industrial wireless sensor-node receiver on SKY130. It is a single-ended cascode with inductive source degeneration between a 50 ohm antenna port and a 50 ohm mixer port, and it must hold an IIP3 of -10 dBm or better at 10 dB of gain from -40 to 105 C and from 1.7 to 1.9 V.

What sets it apart is the bias. A fixed gate bias lets the input device lose overdrive when the part is slow and cold, and gain and IIP3 then fall together. Here a beta multiplier whose unit device is a replica of one 5 um finger of the input device M1 holds the transconductance of that finger constant, and M1 (20 such fingers) mirrors it through a 51 kohm res_high_po gate feed. The input loop is sized for a Q_s near 2.25, which bounds the gate-source swing (Q_s times the source voltage) and so the third-order product.

## Block diagram

```
 rfin --- Lg 15.3 nH (Q 10, off core)             vdd (1 nH bondwire on the board)
           |                                        |
           | 50 fF wire                             Ld 1.5 nH (Q 10, off core)
   +-------|------------- lna_core -----------------|---+
   |      Cblk 3.9 pF                         tank -+---|---- lna_load
   |       |                                        |   |     Rdeq 240 ohm to vdd
   |     gate --- M1 100/0.15 --- M2 cascode -------+   |     Ca 4.3 pF --- rfout
   |       |      + 83 fF MIM     trim bank on tank     |     Cb 2.9 pF to vss_rf
   |     Rfeed 51 k                                     |
   |       |                                            |
   |     beta multiplier on replicas of one M1 finger,  |
   |     Rb trimmed by bias_trim, start-up,             |
   |     20 pF + 40 pF (damped) MIM decoupling          |
   +--------------|------------------------|------------+
                 src                      vss (1 nH bondwire on the board)
                  |
                  Ls 0.35 nH (Q 10, own ground pin, package included)
                  |
                vss_rf
```

The input and output loops must not share a ground wire. L_s and the tap's shunt capacitor therefore return to their own pin (vss_rf), whose bond inductance is part of L_s, while the decoupling, the bias, the trim switches and the substrate use vss. With one shared 1 nH wire the first cut had mu of -0.84 at 0.63 GHz (see doc/design_notes.rst).

## Results

Every figure below is from the schematics with estimated wire loads (no layout exists yet), run by `signoff run signoff/partrack_lna.toml`, which `make test` calls. That run writes build/signoff/partrack_lna/spec/table.md. The corners are tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, resistors and capacitors low), all at the default trim codes.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 10 or more | 14.35 | 12.82 | 14.41 |
| Gain spread across corners (dB) | 3 or less | 1.59 | | |
| S21 over 16 mismatch samples, lowest (dB) | 10 or more | 13.85 | | |
| Highest S11, 2.400 to 2.4835 GHz (dB) | -8 or less | -13.52 | -11.59 | -14.75 |
| Lowest mu, 10 MHz to 20 GHz | above 1 | 1.000017 | 1.000022 | 1.000013 |
| Lowest mu', 10 MHz to 20 GHz | above 1 | 1.00048 | 1.00047 | 1.00050 |
| NF at 2.44 GHz, 290 K source (dB) | 4 or less (stretch 3) | 2.21 | 1.91 | 2.63 |
| IIP3, 2.440 and 2.460 GHz tones (dBm) | -10 or more (stretch -7) | -5.88 | -6.24 | -3.74 |
| Gain of a tone after power-up (dB) | 10 or more | 14.26 | 12.48 | 14.38 |
| Supply current after a 10 us ramp (mA) | 1 or more | 3.96 | 2.38 | 6.92 |
| Supply power (mW) | 30 or less, tt | 7.12 | 4.05 (printed, not judged) | 13.14 (printed, not judged) |
| Q_s (project row) | 2.0 to 2.5 | 2.22 | 2.12 | 2.40 |
| M1 drain-source voltage (V), for information | | 0.83 | 0.72 | 0.92 |

The supply power at ss_cold and ff_hot and M1's drain-source voltage are not judged by any row; they are the values that the same run's benches print, in build/signoff/partrack_lna/spec/powerup/CORNER/run.log (power_mw) and sparam/CORNER/run.log (vds_m1). mu reaches its lowest value at 10 MHz, where it tends to 1/|S22|, and mu' at 20 GHz, as the sparam measurement prints in sparam/CORNER/post.log (mu_min_ghz, mu_prime_min_ghz). A noise summary of the noise bench at tt (run by hand, not in CI) lists the res_high_po gate feed and the res_generic_po de-Q resistor among the contributors, so the poly resistors do make noise in .noise. The largest contributor is the series resistance of L_g. The model rows (model_gain, model_iip3) are not measured yet, because the real-number model is not built. Those rows and every part not built yet are listed in signoff/pending, which `make test` prints.

## Sign-off

The project needs the `signoff` command, which judges what the project has built: it runs the benches at the corners and with mismatch samples, holds each figure to the specification's limits and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this project until the layout and the model exist. The limits are an unchanged copy of the locked file signoff/partrack_lna.limits.toml.

## Running

The machine must have ngspice, xschem, the sky130A PDK under $PDK_ROOT, Tcl, Python 3 with NumPy and pytest, and `signoff`. Two commands do everything from a fresh clone:

| Command | What it does |
|---|---|
| `make sim` | netlists the schematics and runs every bench at the typical corner, printing its figures |
| `make test` | the measurement tests, then `signoff run` on every configuration in signoff/, then the pending list |

Both install NumPy and pytest from PyPI where they are missing. `.ci/run` installs the rest that CI uses and calls `make test`.

## Ports of lna

| Port | Direction | Use |
|---|---|---|
| rfin | input | antenna side of L_g, 50 ohm |
| rfout | output | 50 ohm, AC-coupled by the tap |
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | chip ground: decoupling, bias, trim switches, substrate |
| vss_rf | ground | return of L_s and of the tap's shunt capacitor, on its own pin |
| tank_trim0..2 | static input | tank capacitor code, binary, default 4 |
| bias_trim0..2 | static input | bias resistor code, binary, default 4 |

## Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics lna_core (with lna_gm, lna_bias, lna_startup, lna_trim) and lna_load; the subcell symbols come from xschem/make_symbol.tcl (`make symbols`) |
| spice/ | hand-written lna and coil levels |
| benches/ | ngspice decks sparam, noise, tone2, amplify, powerup, and package.spice with the bondwires, pads and trim ties that they share |
| measure/ | Python measurements: S-parameters and mu, two-tone IIP3, one-tone gain, noise figure |
| tests/ | tests of the measurements, their inputs in tests/cases/, and the planted fault patches in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design_review.rst (faults found in the plan and their fixes), design_notes.rst (failures met while designing) |

The xschem netlists are written twice into build/: build/sim with the wire-load capacitors for simulation, and build/lvs without them.
