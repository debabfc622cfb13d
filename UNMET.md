# Figures not yet met

One row per figure the library does not meet yet. CI prints this file; a release is tagged only when the table is empty.

| figure | target | now | where |
|---|---|---|---|
| ec_dff_c2mos_1 area | 6 double-height sites (15.01 um2, 0.75 x dfxtp_1) | 7 sites (17.51 um2, 0.87 x dfxtp_1) | cells/ec_dff_c2mos_1/ec_dff_c2mos_1.stick: 24 transistors in 6 columns a tier; even at the minimum pitches (gate to contact 0.21 um, stacked gates 0.36 um) a tier needs a cell 2.92 um wide; 6 sites are 2.76 um |
