Written by scripts/supply_sweep.py (`make supply-sweep`). Do not edit by hand.

# Supply current against supply voltage

The powerup bench was run at tt and ff_cold in both modes (hg 0 and 1) with vdd swept over 1.7, 1.8, 1.9 V and no mismatch samples, on revision 8392c82 of the project, copied at the start of the record (files fingerprint 1a306d7379ad). Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml. The current is the bench's idd_ma. The change is taken from 1.7 to 1.9 V as a share of the current at 1.8 V, against a design aim of 5 % or less.

| Corner | Mode | I_DD at 1.7 V (mA) | I_DD at 1.8 V (mA) | I_DD at 1.9 V (mA) | Change (%) | Aim |
|---|---|---|---|---|---|---|
| tt (tt, 25 C) | normal | 5.269 | 5.378 | 5.484 | +4.0 | meets |
| tt (tt, 25 C) | high gain | 7.554 | 7.697 | 7.836 | +3.7 | meets |
| ff_cold (ff, -40 C, resistors and capacitors low) | normal | 5.776 | 5.94 | 6.094 | +5.3 | misses |
| ff_cold (ff, -40 C, resistors and capacitors low) | high gain | 8.248 | 8.497 | 8.735 | +5.7 | misses |

## Failed runs

None.
