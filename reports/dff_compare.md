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

## ec_dff_ppc603_1

Area: 17.52 um2 against 20.02 um2 (0.88 x).

### tt (1.8 V, 25 C)

| figure | ec_dff_ppc603_1 | dfxtp_1 | ratio |
|---|---|---|---|
| delay: the worse minimum D-to-Q (ps) | 356.4 | 446.1 | 0.80 |
| min D-to-Q, D rise (ps) | 320.6 | 411.5 | 0.78 |
| min D-to-Q, D fall (ps) | 356.4 | 446.1 | 0.80 |
| optimum setup, D rise (ps) | 110.7 | 76.3 | 1.45 |
| optimum setup, D fall (ps) | 101.5 | 115.7 | 0.88 |
| Clk-to-Q at the optimum, D rise (ps) | 209.8 | 335.2 | 0.63 |
| Clk-to-Q at the optimum, D fall (ps) | 254.8 | 330.4 | 0.77 |
| stable Clk-to-Q, D rise (ps) | 194.0 | 311.4 | 0.62 |
| stable Clk-to-Q, D fall (ps) | 211.1 | 315.3 | 0.67 |
| setup sweep: fails below, D rise (ps) | 81.5 | 43.9 | 1.86 |
| setup sweep: fails below, D fall (ps) | 34.0 | 93.9 | 0.36 |
| setup sweep: 10 % push-out edge, D rise (ps) | 108.9 | 74.7 | 1.46 |
| setup sweep: 10 % push-out edge, D fall (ps) | 136.4 | 108.0 | 1.26 |
| Liberty setup, D rise (ps) | 110.7 | 76.3 | 1.45 |
| Liberty setup, D fall (ps) | 136.4 | 115.7 | 1.18 |
| min hold + Clk-to-Q at, D rise (ps) | -29.2 | -27.2 | 1.08 |
| min hold + Clk-to-Q at, D fall (ps) | 12.5 | -23.5 | - |
| hold sweep: fails below, D rise (ps) | -54.6 | -35.4 | 1.54 |
| hold sweep: fails below, D fall (ps) | -8.5 | -68.6 | 0.12 |
| hold (Liberty: 10 % push-out edge), D rise (ps) | -12.7 | -33.4 | 0.38 |
| hold (Liberty: 10 % push-out edge), D fall (ps) | 6.8 | -29.3 | - |
| alternating: internal power (uW) | 8.17 | 19.65 | 0.42 |
| alternating: clock power (uW) | 3.63 | 1.82 | 1.99 |
| alternating: data power (uW) | 1.85 | 0.82 | 2.25 |
| alternating: total power (uW) | 13.65 | 22.29 | 0.61 |
| alternating: PDP (fJ) | 4.866 | 9.945 | 0.49 |
| all ones: internal power (uW) | 3.47 | 10.59 | 0.33 |
| all ones: clock power (uW) | 3.64 | 1.82 | 2.00 |
| all ones: data power (uW) | -0.18 | -0.00 | - |
| all ones: total power (uW) | 6.93 | 12.41 | 0.56 |
| all ones: PDP (fJ) | 2.471 | 5.537 | 0.45 |
| all zeros: internal power (uW) | 3.30 | 10.58 | 0.31 |
| all zeros: clock power (uW) | 3.66 | 1.82 | 2.01 |
| all zeros: data power (uW) | -0.00 | -0.00 | - |
| all zeros: total power (uW) | 6.96 | 12.41 | 0.56 |
| all zeros: PDP (fJ) | 2.481 | 5.535 | 0.45 |
| pseudorandom: internal power (uW) | 5.78 | 15.12 | 0.38 |
| pseudorandom: clock power (uW) | 3.64 | 1.82 | 2.00 |
| pseudorandom: data power (uW) | 0.88 | 0.41 | 2.14 |
| pseudorandom: total power (uW) | 10.30 | 17.36 | 0.59 |
| pseudorandom: PDP (fJ) | 3.672 | 7.744 | 0.47 |

### ss (1.6 V, 100 C)

| figure | ec_dff_ppc603_1 | dfxtp_1 | ratio |
|---|---|---|---|
| delay: the worse minimum D-to-Q (ps) | 684.1 | 778.2 | 0.88 |
| min D-to-Q, D rise (ps) | 607.8 | 701.7 | 0.87 |
| min D-to-Q, D fall (ps) | 684.1 | 778.2 | 0.88 |
| optimum setup, D rise (ps) | 229.0 | 147.6 | 1.55 |
| optimum setup, D fall (ps) | 171.4 | 218.5 | 0.78 |
| Clk-to-Q at the optimum, D rise (ps) | 378.7 | 554.1 | 0.68 |
| Clk-to-Q at the optimum, D fall (ps) | 512.7 | 559.7 | 0.92 |
| stable Clk-to-Q, D rise (ps) | 344.2 | 514.0 | 0.67 |
| stable Clk-to-Q, D fall (ps) | 431.8 | 531.5 | 0.81 |
| setup sweep: fails below, D rise (ps) | 164.0 | 92.3 | 1.78 |
| setup sweep: fails below, D fall (ps) | 60.9 | 166.8 | 0.37 |
| setup sweep: 10 % push-out edge, D rise (ps) | 231.2 | 143.9 | 1.61 |
| setup sweep: 10 % push-out edge, D fall (ps) | 221.6 | 204.8 | 1.08 |
| Liberty setup, D rise (ps) | 231.2 | 147.6 | 1.57 |
| Liberty setup, D fall (ps) | 221.6 | 218.5 | 1.01 |
| min hold + Clk-to-Q at, D rise (ps) | -86.2 | -61.0 | 1.41 |
| min hold + Clk-to-Q at, D fall (ps) | 34.6 | -39.5 | - |
| hold sweep: fails below, D rise (ps) | -121.3 | -78.1 | 1.55 |
| hold sweep: fails below, D fall (ps) | -12.4 | -119.3 | 0.10 |
| hold (Liberty: 10 % push-out edge), D rise (ps) | -90.8 | -68.7 | 1.32 |
| hold (Liberty: 10 % push-out edge), D fall (ps) | 24.1 | -43.6 | - |
| alternating: internal power (uW) | 6.38 | 15.56 | 0.41 |
| alternating: clock power (uW) | 2.80 | 1.42 | 1.97 |
| alternating: data power (uW) | 1.46 | 0.64 | 2.28 |
| alternating: total power (uW) | 10.64 | 17.62 | 0.60 |
| alternating: PDP (fJ) | 7.280 | 13.711 | 0.53 |
| all ones: internal power (uW) | 2.75 | 8.37 | 0.33 |
| all ones: clock power (uW) | 2.79 | 1.42 | 1.97 |
| all ones: data power (uW) | -0.13 | -0.00 | - |
| all ones: total power (uW) | 5.41 | 9.79 | 0.55 |
| all ones: PDP (fJ) | 3.697 | 7.618 | 0.49 |
| all zeros: internal power (uW) | 2.58 | 8.36 | 0.31 |
| all zeros: clock power (uW) | 2.80 | 1.42 | 1.97 |
| all zeros: data power (uW) | -0.00 | -0.00 | - |
| all zeros: total power (uW) | 5.38 | 9.78 | 0.55 |
| all zeros: PDP (fJ) | 3.680 | 7.614 | 0.48 |
| pseudorandom: internal power (uW) | 4.53 | 11.97 | 0.38 |
| pseudorandom: clock power (uW) | 2.80 | 1.42 | 1.97 |
| pseudorandom: data power (uW) | 0.70 | 0.32 | 2.18 |
| pseudorandom: total power (uW) | 8.02 | 13.71 | 0.59 |
| pseudorandom: PDP (fJ) | 5.488 | 10.671 | 0.51 |

## Goals

A goal not met is a row of `UNMET.md`.

| figure | target | ours | dfxtp_1 | ratio | met |
|---|---|---|---|---|---|
| ec_dff_c2mos_1 PDP pseudorandom at tt | at most 0.8 x dfxtp_1 | 5.983 | 7.744 | 0.773 | met |
| ec_dff_c2mos_1 PDP pseudorandom at ss | at most 0.8 x dfxtp_1 | 9.030 | 10.671 | 0.846 | not met |
| ec_dff_ppc603_1 PDP pseudorandom at tt | at most 0.8 x dfxtp_1 | 3.672 | 7.744 | 0.474 | met |
| ec_dff_ppc603_1 PDP pseudorandom at ss | at most 0.8 x dfxtp_1 | 5.488 | 10.671 | 0.514 | met |
| ec_dff_ppc603_1 area | at most 0.75 x dfxtp_1 | 17.517 | 20.019 | 0.875 | not met |

Min D-to-Q has no goal for ec_dff_c2mos_1: it sits at its area floor (7 sites) with no room to widen a device; speed is the goal of ec_dff_c2mos_2 (Release 2). Area goals compare um2 from the LEF files.

## Ranking against the paper

The flip-flop comparison paper, Section IV: the PowerPC 603 latch is "one of the fastest classical structures", the modified C2MOS latch somewhat slower than it, and among the single-ended structures the PowerPC 603 latch and HLFF are the best compromise between speed and power, followed by the modified C2MOS latch and SDFF. Ours on this bench (the worse minimum D-to-Q and the pseudorandom PDP):

| corner | faster in the paper | its delay ps | its PDP fJ | slower in the paper | its delay ps | its PDP fJ | ours |
|---|---|---|---|---|---|---|---|
| tt | ec_dff_ppc603_1 | 356.4 | 3.672 | ec_dff_c2mos_1 | 483.0 | 5.983 | agrees |
| ss | ec_dff_ppc603_1 | 684.1 | 5.488 | ec_dff_c2mos_1 | 920.8 | 9.030 | agrees |

## Plots

Clk-to-Q and D-to-Q (or hold + Clk-to-Q) against the offset, regions shaded, minimum marked:

- ec_dff_c2mos_1 ss: `build/harness/ec_dff_c2mos_1/ec_dff_c2mos_1_extracted_ss.png`
- ec_dff_c2mos_1 tt: `build/harness/ec_dff_c2mos_1/ec_dff_c2mos_1_extracted_tt.png`
- ec_dff_ppc603_1 ss: `build/harness/ec_dff_ppc603_1/ec_dff_ppc603_1_extracted_ss.png`
- ec_dff_ppc603_1 tt: `build/harness/ec_dff_ppc603_1/ec_dff_ppc603_1_extracted_tt.png`
- sky130_fd_sc_hd__dfxtp_1 ss: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_ss.png`
- sky130_fd_sc_hd__dfxtp_1 tt: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_tt.png`
