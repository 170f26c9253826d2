Written by scripts/iip3.py (`make iip3-mismatch`). Do not edit by hand.

# IIP3 over mismatch at ff_cold

The tone2 bench of signoff/partrack_lna.toml was run at ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) with 16 mismatch samples drawn from signoff's fixed seeds, on revision 0704a23-dirty of the project, copied at the start of the record (files fingerprint 30ad5c08b2f2). Netlists, as signoff reports them: Schematic of lna_core, lna_load.

signoff prints the range and sigma of each figure over the samples, not each sample's figure, so the samples are given by their range.

| Figure | Nominal | Lowest sample | Highest sample | Sigma |
|---|---|---|---|---|
| IIP3, worse side (dBm) | -2.75 | -4.56 | -1.36 | 0.734 |
| IIP3 from the lower product (dBm) | -2.42 | -4.28 | -0.98 | 0.753 |
| IIP3 from the upper product (dBm) | -2.75 | -4.56 | -1.36 | 0.734 |
| Two-tone gain (dB) | 13.21 | 12.80 | 13.45 | 0.143 |

The worst IIP3 is -4.56 dBm, which meets the limit of at least -10 dBm (row iip3) and meets the design aim of at least -7 dBm.
