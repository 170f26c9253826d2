Written by scripts/supply_sweep.py (`make supply-sweep`). Do not edit by hand.

# Supply current against supply voltage

The powerup bench was run at tt and ff_cold with vdd swept over 1.7, 1.8, 1.9 V and no mismatch samples, on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml. The current is the bench's idd_ma. The change is taken from 1.7 to 1.9 V as a share of the current at 1.8 V, against a design aim of 5 % or less.

| Corner | I_DD at 1.7 V (mA) | I_DD at 1.8 V (mA) | I_DD at 1.9 V (mA) | Change (%) | Aim |
|---|---|---|---|---|---|
| tt (tt, 25 C) | 3.421 | 3.493 | 3.563 | +4.1 | meets |
| ff_cold (ff, -40 C, resistors and capacitors low) | 3.744 | 3.854 | 3.96 | +5.6 | misses |

## Failed runs

None.
