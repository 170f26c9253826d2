Written by scripts/iip3.py (`make iip3-extracted`). Do not edit by hand.

# IIP3 of the extracted core at tt

The tone2 bench of signoff/partrack_lna.toml was run at tt (tt, 25 C, 1.8 V) with no mismatch samples, on revision 5b161f5 of the project, copied at the start of the record (files fingerprint e25825938eff). Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml.

| Figure | Value |
|---|---|
| IIP3, worse side (dBm) | -3.86 |
| IIP3 from the lower product (dBm) | -3.86 |
| IIP3 from the upper product (dBm) | -3.80 |
| Two-tone gain (dB) | 14.39 |

The worst IIP3 is -3.86 dBm, which meets the limit of at least -10 dBm (row iip3) and meets the design aim of at least -7 dBm.
