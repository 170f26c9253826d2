Written by scripts/iip3.py (`make iip3-mismatch`). Do not edit by hand.

# IIP3 over mismatch at ff_cold

The tone2 bench of signoff/partrack_lna.toml was run at ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) with 16 mismatch samples drawn from signoff's fixed seeds, on revision d0ef47a of the project, copied at the start of the record (files fingerprint 6590b6dc9682). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

signoff prints the range and sigma of each figure over the samples, not each sample's figure, so the samples are given by their range.

| Figure | Nominal | Lowest sample | Highest sample | Sigma |
|---|---|---|---|---|
| IIP3, worse side (dBm) | -4.00 | -5.48 | -1.95 | 0.928 |
| IIP3 from the lower product (dBm) | -3.96 | -5.44 | -1.91 | 0.929 |
| IIP3 from the upper product (dBm) | -4.00 | -5.48 | -1.95 | 0.928 |
| Two-tone gain (dB) | 13.67 | 13.12 | 14.11 | 0.264 |

The worst IIP3 is -5.48 dBm, which meets the limit of at least -10 dBm (row iip3) and meets the design aim of at least -7 dBm.
