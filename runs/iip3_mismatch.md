Written by scripts/iip3.py (`make iip3-mismatch`). Do not edit by hand.

# IIP3 over mismatch at ff_cold

The tone2 bench of signoff/partrack_lna.toml was run at ff_cold (ff, -40 C, 1.7 V, resistors and capacitors low) with 16 mismatch samples drawn from signoff's fixed seeds, on revision 5aca3e5 of the project, copied at the start of the record (files fingerprint abff1e29fbf0). Netlists, as signoff reports them: Schematic of lna_load. lna_core is simulated from the extraction of its layout, by the layout key of signoff/partrack_lna.toml.

signoff prints the range and sigma of each figure over the samples, not each sample's figure, so the samples are given by their range.

| Figure | Nominal | Lowest sample | Highest sample | Sigma |
|---|---|---|---|---|
| IIP3, worse side (dBm) | -4.46 | -5.89 | -2.43 | 0.908 |
| IIP3 from the lower product (dBm) | -4.46 | -5.89 | -2.42 | 0.908 |
| IIP3 from the upper product (dBm) | -4.46 | -5.89 | -2.43 | 0.908 |
| Two-tone gain (dB) | 14.10 | 13.52 | 14.56 | 0.279 |

The worst IIP3 is -5.89 dBm, which meets the limit of at least -10 dBm (row iip3) and meets the design aim of at least -7 dBm.
