Written by scripts/iip3.py (`make iip3-mismatch`). Do not edit by hand.

# IIP3 over mismatch at ff_cold

The tone2 bench of signoff/partrack_lna.toml was run at ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) with 16 mismatch samples drawn from signoff's fixed seeds, on revision 5de51c7-dirty of the project, copied at the start of the record (files fingerprint 23cfbde10f88). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

signoff prints the range and sigma of each figure over the samples, not each sample's figure, so the samples are given by their range.

| Figure | Nominal | Lowest sample | Highest sample | Sigma |
|---|---|---|---|---|
| IIP3, worse side (dBm) | -3.45 | -4.83 | -1.38 | 1.030 |
| IIP3 from the lower product (dBm) | -3.36 | -4.77 | -1.28 | 1.040 |
| IIP3 from the upper product (dBm) | -3.45 | -4.83 | -1.38 | 1.030 |
| Two-tone gain (dB) | 13.40 | 12.94 | 13.73 | 0.220 |

The worst IIP3 is -4.83 dBm, which meets the limit of at least -10 dBm (row iip3) and meets the design aim of at least -7 dBm.
