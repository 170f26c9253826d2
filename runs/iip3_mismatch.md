Written by scripts/iip3.py (`make iip3-mismatch`). Do not edit by hand.

# IIP3 over mismatch at ff_cold

The tone2 bench of signoff/partrack_lna.toml was run at ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) with 16 mismatch samples drawn from signoff's fixed seeds, on revision a9fdd2a of the project, copied at the start of the record (files fingerprint 97ee162110cc). Netlists, as signoff reports them: Configured netlists. lna_core, lna_load are simulated from the extraction of their layout, by the layout key of signoff/partrack_lna.toml.

signoff prints the range and sigma of each figure over the samples, not each sample's figure, so the samples are given by their range.

| Figure | Nominal | Lowest sample | Highest sample | Sigma |
|---|---|---|---|---|
| IIP3, worse side (dBm) | -4.95 | -5.99 | -4.15 | 0.426 |
| IIP3 from the lower product (dBm) | -4.85 | -5.92 | -4.03 | 0.437 |
| IIP3 from the upper product (dBm) | -4.95 | -5.99 | -4.15 | 0.426 |
| Two-tone gain (dB) | 14.91 | 14.54 | 15.21 | 0.148 |

The worst IIP3 is -5.99 dBm, which meets the limit of at least -10 dBm (row iip3) and meets the design aim of at least -7 dBm.
