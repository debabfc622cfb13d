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
| delay: the worse minimum D-to-Q (ps) | 351.6 | 446.1 | 0.79 |
| min D-to-Q, D rise (ps) | 321.4 | 411.5 | 0.78 |
| min D-to-Q, D fall (ps) | 351.6 | 446.1 | 0.79 |
| optimum setup, D rise (ps) | 110.7 | 76.3 | 1.45 |
| optimum setup, D fall (ps) | 99.4 | 115.7 | 0.86 |
| Clk-to-Q at the optimum, D rise (ps) | 210.7 | 335.2 | 0.63 |
| Clk-to-Q at the optimum, D fall (ps) | 252.2 | 330.4 | 0.76 |
| stable Clk-to-Q, D rise (ps) | 194.8 | 311.4 | 0.63 |
| stable Clk-to-Q, D fall (ps) | 208.3 | 315.3 | 0.66 |
| setup sweep: fails below, D rise (ps) | 80.3 | 43.9 | 1.83 |
| setup sweep: fails below, D fall (ps) | 35.6 | 93.9 | 0.38 |
| setup sweep: 10 % push-out edge, D rise (ps) | 109.3 | 74.7 | 1.46 |
| setup sweep: 10 % push-out edge, D fall (ps) | 134.7 | 108.0 | 1.25 |
| Liberty setup, D rise (ps) | 110.7 | 76.3 | 1.45 |
| Liberty setup, D fall (ps) | 134.7 | 115.7 | 1.16 |
| min hold + Clk-to-Q at, D rise (ps) | -29.8 | -27.2 | 1.10 |
| min hold + Clk-to-Q at, D fall (ps) | 11.7 | -23.5 | - |
| hold sweep: fails below, D rise (ps) | -55.8 | -35.4 | 1.58 |
| hold sweep: fails below, D fall (ps) | -8.6 | -68.6 | 0.13 |
| hold (Liberty: 10 % push-out edge), D rise (ps) | -12.6 | -33.4 | 0.38 |
| hold (Liberty: 10 % push-out edge), D fall (ps) | 5.7 | -29.3 | - |
| alternating: internal power (uW) | 7.92 | 19.65 | 0.40 |
| alternating: clock power (uW) | 3.65 | 1.82 | 2.00 |
| alternating: data power (uW) | 1.85 | 0.82 | 2.25 |
| alternating: total power (uW) | 13.42 | 22.29 | 0.60 |
| alternating: PDP (fJ) | 4.720 | 9.945 | 0.47 |
| all ones: internal power (uW) | 3.29 | 10.59 | 0.31 |
| all ones: clock power (uW) | 3.66 | 1.82 | 2.01 |
| all ones: data power (uW) | -0.18 | -0.00 | - |
| all ones: total power (uW) | 6.78 | 12.41 | 0.55 |
| all ones: PDP (fJ) | 2.383 | 5.537 | 0.43 |
| all zeros: internal power (uW) | 3.12 | 10.58 | 0.29 |
| all zeros: clock power (uW) | 3.68 | 1.82 | 2.01 |
| all zeros: data power (uW) | 0.00 | -0.00 | - |
| all zeros: total power (uW) | 6.79 | 12.41 | 0.55 |
| all zeros: PDP (fJ) | 2.388 | 5.535 | 0.43 |
| pseudorandom: internal power (uW) | 5.57 | 15.12 | 0.37 |
| pseudorandom: clock power (uW) | 3.66 | 1.82 | 2.00 |
| pseudorandom: data power (uW) | 0.88 | 0.41 | 2.15 |
| pseudorandom: total power (uW) | 10.11 | 17.36 | 0.58 |
| pseudorandom: PDP (fJ) | 3.555 | 7.744 | 0.46 |

### ss (1.6 V, 100 C)

| figure | ec_dff_ppc603_1 | dfxtp_1 | ratio |
|---|---|---|---|
| delay: the worse minimum D-to-Q (ps) | 677.0 | 778.2 | 0.87 |
| min D-to-Q, D rise (ps) | 610.0 | 701.7 | 0.87 |
| min D-to-Q, D fall (ps) | 677.0 | 778.2 | 0.87 |
| optimum setup, D rise (ps) | 229.9 | 147.6 | 1.56 |
| optimum setup, D fall (ps) | 169.5 | 218.5 | 0.78 |
| Clk-to-Q at the optimum, D rise (ps) | 380.1 | 554.1 | 0.69 |
| Clk-to-Q at the optimum, D fall (ps) | 507.5 | 559.7 | 0.91 |
| stable Clk-to-Q, D rise (ps) | 346.3 | 514.0 | 0.67 |
| stable Clk-to-Q, D fall (ps) | 426.5 | 531.5 | 0.80 |
| setup sweep: fails below, D rise (ps) | 162.0 | 92.3 | 1.76 |
| setup sweep: fails below, D fall (ps) | 60.3 | 166.8 | 0.36 |
| setup sweep: 10 % push-out edge, D rise (ps) | 236.1 | 143.9 | 1.64 |
| setup sweep: 10 % push-out edge, D fall (ps) | 219.0 | 204.8 | 1.07 |
| Liberty setup, D rise (ps) | 236.1 | 147.6 | 1.60 |
| Liberty setup, D fall (ps) | 219.0 | 218.5 | 1.00 |
| min hold + Clk-to-Q at, D rise (ps) | -86.9 | -61.0 | 1.42 |
| min hold + Clk-to-Q at, D fall (ps) | 33.2 | -39.5 | - |
| hold sweep: fails below, D rise (ps) | -123.8 | -78.1 | 1.59 |
| hold sweep: fails below, D fall (ps) | -12.4 | -119.3 | 0.10 |
| hold (Liberty: 10 % push-out edge), D rise (ps) | -91.8 | -68.7 | 1.34 |
| hold (Liberty: 10 % push-out edge), D fall (ps) | 23.6 | -43.6 | - |
| alternating: internal power (uW) | 6.24 | 15.56 | 0.40 |
| alternating: clock power (uW) | 2.80 | 1.42 | 1.97 |
| alternating: data power (uW) | 1.47 | 0.64 | 2.29 |
| alternating: total power (uW) | 10.50 | 17.62 | 0.60 |
| alternating: PDP (fJ) | 7.111 | 13.711 | 0.52 |
| all ones: internal power (uW) | 2.62 | 8.37 | 0.31 |
| all ones: clock power (uW) | 2.81 | 1.42 | 1.98 |
| all ones: data power (uW) | -0.13 | -0.00 | - |
| all ones: total power (uW) | 5.29 | 9.79 | 0.54 |
| all ones: PDP (fJ) | 3.580 | 7.618 | 0.47 |
| all zeros: internal power (uW) | 2.46 | 8.36 | 0.29 |
| all zeros: clock power (uW) | 2.81 | 1.42 | 1.98 |
| all zeros: data power (uW) | 0.00 | -0.00 | - |
| all zeros: total power (uW) | 5.27 | 9.78 | 0.54 |
| all zeros: PDP (fJ) | 3.567 | 7.614 | 0.47 |
| pseudorandom: internal power (uW) | 4.39 | 11.97 | 0.37 |
| pseudorandom: clock power (uW) | 2.80 | 1.42 | 1.97 |
| pseudorandom: data power (uW) | 0.70 | 0.32 | 2.18 |
| pseudorandom: total power (uW) | 7.90 | 13.71 | 0.58 |
| pseudorandom: PDP (fJ) | 5.345 | 10.671 | 0.50 |

## Goals

A goal not met is a row of `UNMET.md`.

| figure | target | ours | dfxtp_1 | ratio | met |
|---|---|---|---|---|---|
| ec_dff_c2mos_1 PDP pseudorandom at tt | at most 0.8 x dfxtp_1 | 5.983 | 7.744 | 0.773 | met |
| ec_dff_c2mos_1 PDP pseudorandom at ss | at most 0.8 x dfxtp_1 | 9.030 | 10.671 | 0.846 | not met |
| ec_dff_ppc603_1 PDP pseudorandom at tt | at most 0.8 x dfxtp_1 | 3.555 | 7.744 | 0.459 | met |
| ec_dff_ppc603_1 PDP pseudorandom at ss | at most 0.8 x dfxtp_1 | 5.345 | 10.671 | 0.501 | met |
| ec_dff_ppc603_1 area | at most 0.75 x dfxtp_1 | 17.517 | 20.019 | 0.875 | not met |

Min D-to-Q has no goal for ec_dff_c2mos_1: it sits at its area floor (7 sites) with no room to widen a device; speed is the goal of ec_dff_c2mos_2 (Release 2). Area goals compare um2 from the LEF files.

## Ranking against the paper

The flip-flop comparison paper, Section IV: the PowerPC 603 latch is "one of the fastest classical structures", the modified C2MOS latch somewhat slower than it, and among the single-ended structures the PowerPC 603 latch and HLFF are the best compromise between speed and power, followed by the modified C2MOS latch and SDFF. Ours on this bench (the worse minimum D-to-Q and the pseudorandom PDP):

| corner | faster in the paper | its delay ps | its PDP fJ | slower in the paper | its delay ps | its PDP fJ | ours |
|---|---|---|---|---|---|---|---|
| tt | ec_dff_ppc603_1 | 351.6 | 3.555 | ec_dff_c2mos_1 | 483.0 | 5.983 | agrees |
| ss | ec_dff_ppc603_1 | 677.0 | 5.345 | ec_dff_c2mos_1 | 920.8 | 9.030 | agrees |

## Plots

Clk-to-Q and D-to-Q (or hold + Clk-to-Q) against the offset, regions shaded, minimum marked:

- ec_dff_c2mos_1 ss: `build/harness/ec_dff_c2mos_1/ec_dff_c2mos_1_extracted_ss.png`
- ec_dff_c2mos_1 tt: `build/harness/ec_dff_c2mos_1/ec_dff_c2mos_1_extracted_tt.png`
- ec_dff_ppc603_1 ss: `build/harness/ec_dff_ppc603_1/ec_dff_ppc603_1_extracted_ss.png`
- ec_dff_ppc603_1 tt: `build/harness/ec_dff_ppc603_1/ec_dff_ppc603_1_extracted_tt.png`
- sky130_fd_sc_hd__dfxtp_1 ss: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_ss.png`
- sky130_fd_sc_hd__dfxtp_1 tt: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_tt.png`
