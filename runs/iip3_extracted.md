Written by scripts/iip3.py (`make iip3-extracted`). Do not edit by hand.

# IIP3 of the extracted core at tt

The tone2 bench of signoff/partrack_lna.toml was run at tt (tt, 25 C, 1.8 V) with no mismatch samples, on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

| Figure | Value |
|---|---|
| IIP3, worse side (dBm) | -3.34 |
| IIP3 from the lower product (dBm) | -3.34 |
| IIP3 from the upper product (dBm) | -3.31 |
| Two-tone gain (dB) | 12.94 |

The worst IIP3 is -3.34 dBm, which meets the limit of at least -10 dBm (row iip3) and meets the design aim of at least -7 dBm.
