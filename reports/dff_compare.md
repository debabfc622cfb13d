# Our flip-flops beside dfxtp_1

Written by `python -m harness.compare` from the harness results (`make reports`); do not edit. Both cells on the same bench (`reports/harness_dfxtp_1.md`, its Bench section): CLK and D through a kit inverter shaper and driver (`sky130_fd_sc_hd__inv_1`), Q into one `sky130_fd_sc_hd__inv_1` input plus 2 fF, 16-cycle patterns at 250 MHz; each cell on its own Magic extraction with parasitic capacitances (ours: its signed-off extraction; dfxtp_1: the harness's extraction of the kit GDS). Delay is the minimum D-to-Q; PDP = delay x total power. Ratio = ours / dfxtp_1 (not given for figures near zero or of opposite sign).

## ec_dff_c2mos_1

Area: 17.52 um2 against 20.02 um2 (0.88 x).

### tt (1.8 V, 25 C)

| figure | ec_dff_c2mos_1 | dfxtp_1 | ratio |
|---|---|---|---|
| delay: the worse minimum D-to-Q (ps) | 483.0 | 446.1 | 1.08 |
| min D-to-Q, D rise (ps) | 413.5 | 411.5 | 1.00 |
| min D-to-Q, D fall (ps) | 483.0 | 446.1 | 1.08 |
| optimum setup, D rise (ps) | 56.9 | 76.3 | 0.75 |
| optimum setup, D fall (ps) | 200.1 | 115.7 | 1.73 |
| Clk-to-Q at the optimum, D rise (ps) | 356.6 | 335.2 | 1.06 |
| Clk-to-Q at the optimum, D fall (ps) | 282.9 | 330.4 | 0.86 |
| stable Clk-to-Q, D rise (ps) | 346.2 | 311.4 | 1.11 |
| stable Clk-to-Q, D fall (ps) | 260.3 | 315.3 | 0.83 |
| setup sweep: fails below, D rise (ps) | 42.7 | 43.9 | 0.97 |
| setup sweep: fails below, D fall (ps) | 108.3 | 93.9 | 1.15 |
| setup sweep: 10 % push-out edge, D rise (ps) | 48.5 | 74.7 | 0.65 |
| setup sweep: 10 % push-out edge, D fall (ps) | 201.0 | 108.0 | 1.86 |
| Liberty setup, D rise (ps) | 56.9 | 76.3 | 0.75 |
| Liberty setup, D fall (ps) | 201.0 | 115.7 | 1.74 |
| min hold + Clk-to-Q at, D rise (ps) | -26.8 | -27.2 | 0.99 |
| min hold + Clk-to-Q at, D fall (ps) | -68.7 | -23.5 | 2.92 |
| hold sweep: fails below, D rise (ps) | -36.7 | -35.4 | 1.04 |
| hold sweep: fails below, D fall (ps) | -86.6 | -68.6 | 1.26 |
| hold (Liberty: 10 % push-out edge), D rise (ps) | -33.6 | -33.4 | 1.00 |
| hold (Liberty: 10 % push-out edge), D fall (ps) | -76.7 | -29.3 | 2.62 |
| alternating: internal power (uW) | 13.72 | 19.65 | 0.70 |
| alternating: clock power (uW) | 1.42 | 1.82 | 0.78 |
| alternating: data power (uW) | 0.66 | 0.82 | 0.80 |
| alternating: total power (uW) | 15.80 | 22.29 | 0.71 |
| alternating: PDP (fJ) | 7.632 | 9.945 | 0.77 |
| all ones: internal power (uW) | 7.47 | 10.59 | 0.71 |
| all ones: clock power (uW) | 1.42 | 1.82 | 0.78 |
| all ones: data power (uW) | -0.00 | -0.00 | - |
| all ones: total power (uW) | 8.89 | 12.41 | 0.72 |
| all ones: PDP (fJ) | 4.292 | 5.537 | 0.78 |
| all zeros: internal power (uW) | 7.60 | 10.58 | 0.72 |
| all zeros: clock power (uW) | 1.42 | 1.82 | 0.78 |
| all zeros: data power (uW) | 0.00 | -0.00 | - |
| all zeros: total power (uW) | 9.02 | 12.41 | 0.73 |
| all zeros: PDP (fJ) | 4.354 | 5.535 | 0.79 |
| pseudorandom: internal power (uW) | 10.64 | 15.12 | 0.70 |
| pseudorandom: clock power (uW) | 1.42 | 1.82 | 0.78 |
| pseudorandom: data power (uW) | 0.33 | 0.41 | 0.80 |
| pseudorandom: total power (uW) | 12.39 | 17.36 | 0.71 |
| pseudorandom: PDP (fJ) | 5.983 | 7.744 | 0.77 |

### ss (1.6 V, 100 C)

| figure | ec_dff_c2mos_1 | dfxtp_1 | ratio |
|---|---|---|---|
| delay: the worse minimum D-to-Q (ps) | 920.8 | 778.2 | 1.18 |
| min D-to-Q, D rise (ps) | 789.8 | 701.7 | 1.13 |
| min D-to-Q, D fall (ps) | 920.8 | 778.2 | 1.18 |
| optimum setup, D rise (ps) | 132.1 | 147.6 | 0.90 |
| optimum setup, D fall (ps) | 371.5 | 218.5 | 1.70 |
| Clk-to-Q at the optimum, D rise (ps) | 657.7 | 554.1 | 1.19 |
| Clk-to-Q at the optimum, D fall (ps) | 549.3 | 559.7 | 0.98 |
| stable Clk-to-Q, D rise (ps) | 639.2 | 514.0 | 1.24 |
| stable Clk-to-Q, D fall (ps) | 510.3 | 531.5 | 0.96 |
| setup sweep: fails below, D rise (ps) | 102.7 | 92.3 | 1.11 |
| setup sweep: fails below, D fall (ps) | 189.4 | 166.8 | 1.14 |
| setup sweep: 10 % push-out edge, D rise (ps) | 116.9 | 143.9 | 0.81 |
| setup sweep: 10 % push-out edge, D fall (ps) | 366.4 | 204.8 | 1.79 |
| Liberty setup, D rise (ps) | 132.1 | 147.6 | 0.90 |
| Liberty setup, D fall (ps) | 371.5 | 218.5 | 1.70 |
| min hold + Clk-to-Q at, D rise (ps) | -70.5 | -61.0 | 1.16 |
| min hold + Clk-to-Q at, D fall (ps) | -101.8 | -39.5 | 2.58 |
| hold sweep: fails below, D rise (ps) | -91.4 | -78.1 | 1.17 |
| hold sweep: fails below, D fall (ps) | -143.7 | -119.3 | 1.20 |
| hold (Liberty: 10 % push-out edge), D rise (ps) | -80.0 | -68.7 | 1.16 |
| hold (Liberty: 10 % push-out edge), D fall (ps) | -120.6 | -43.6 | 2.77 |
| alternating: internal power (uW) | 10.86 | 15.56 | 0.70 |
| alternating: clock power (uW) | 1.13 | 1.42 | 0.80 |
| alternating: data power (uW) | 0.53 | 0.64 | 0.82 |
| alternating: total power (uW) | 12.52 | 17.62 | 0.71 |
| alternating: PDP (fJ) | 11.528 | 13.711 | 0.84 |
| all ones: internal power (uW) | 5.86 | 8.37 | 0.70 |
| all ones: clock power (uW) | 1.13 | 1.42 | 0.79 |
| all ones: data power (uW) | 0.00 | -0.00 | - |
| all ones: total power (uW) | 6.99 | 9.79 | 0.71 |
| all ones: PDP (fJ) | 6.436 | 7.618 | 0.84 |
| all zeros: internal power (uW) | 6.00 | 8.36 | 0.72 |
| all zeros: clock power (uW) | 1.13 | 1.42 | 0.79 |
| all zeros: data power (uW) | 0.00 | -0.00 | - |
| all zeros: total power (uW) | 7.12 | 9.78 | 0.73 |
| all zeros: PDP (fJ) | 6.560 | 7.614 | 0.86 |
| pseudorandom: internal power (uW) | 8.41 | 11.97 | 0.70 |
| pseudorandom: clock power (uW) | 1.13 | 1.42 | 0.80 |
| pseudorandom: data power (uW) | 0.27 | 0.32 | 0.83 |
| pseudorandom: total power (uW) | 9.81 | 13.71 | 0.72 |
| pseudorandom: PDP (fJ) | 9.030 | 10.671 | 0.85 |

## Goals

A goal not met is a row of `UNMET.md`.

| figure | target | ours | dfxtp_1 | ratio | met |
|---|---|---|---|---|---|
| ec_dff_c2mos_1 PDP pseudorandom at tt | at most 0.8 x dfxtp_1 | 5.983 | 7.744 | 0.773 | met |
| ec_dff_c2mos_1 PDP pseudorandom at ss | at most 0.8 x dfxtp_1 | 9.030 | 10.671 | 0.846 | not met |

Min D-to-Q has no goal for ec_dff_c2mos_1: it sits at its area floor (7 sites) with no room to widen a device; speed is the goal of ec_dff_c2mos_2 (Release 2).

## Plots

Clk-to-Q and D-to-Q (or hold + Clk-to-Q) against the offset, regions shaded, minimum marked:

- ec_dff_c2mos_1 ss: `build/harness/ec_dff_c2mos_1/ec_dff_c2mos_1_extracted_ss.png`
- ec_dff_c2mos_1 tt: `build/harness/ec_dff_c2mos_1/ec_dff_c2mos_1_extracted_tt.png`
- sky130_fd_sc_hd__dfxtp_1 ss: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_ss.png`
- sky130_fd_sc_hd__dfxtp_1 tt: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_tt.png`
