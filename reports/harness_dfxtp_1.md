# Flip-flop harness: sky130_fd_sc_hd__dfxtp_1

Written by `make harness CELL=sky130_fd_sc_hd__dfxtp_1` (harness/run.py); do not edit. The method is Stojanovic & Oklobdzija (1999), sections II and III: delay is the minimum D-to-Q, the optimum setup is the D-to-Clk offset at that minimum; power is split into internal, local clock and local data power.

## Bench

- CLK and D: ideal PWL sources (50 ps ramps) -> `sky130_fd_sc_hd__inv_1` -> driver on its own supply (CLK `sky130_fd_sc_hd__inv_1`, D `sky130_fd_sc_hd__inv_1`) -> DUT pin; each driver has an unloaded replica in the same transient.
- Q load: one `sky130_fd_sc_hd__inv_1` input plus 2 fF.
- Netlists: **extracted** = Magic extraction of the kit GDS with parasitic capacitances, made at run time under build/; **bare** = the cell's subckt in the kit's SPICE, which has no wiring parasitics.
- Times at the DUT pins at 50 % VDD; slews 20-80 %. One ngspice session per netlist and corner.
- Points per sweep: 15 coarse, 5 bisecting the failure edge, 4 bisecting the 10% push-out edge, 10 golden-section points for the minimum.
- Regions: failure = Q does not settle within 10 % of VDD of its new rail; metastable = it settles but Clk-to-Q exceeds the stable value by more than 10%; stable = otherwise (the stable value: the sweep's upper end, flat within 1 %).

| corner | netlist | CLK rise | CLK fall | D rise | D fall | transients |
|---|---|---|---|---|---|---|
| tt | extracted | 24.5 | 13.6 | 24.7 | 13.3 | 142 |
| tt | bare | 19.6 | 11.7 | 17.9 | 10.7 | 142 |
| ss | extracted | 33.2 | 19.8 | 32.9 | 19.3 | 142 |
| ss | bare | 26.6 | 16.7 | 24.0 | 15.2 | 142 |

Slews in ps.

## Setup: minimum D-to-Q (ps)

D edge = the data edge before the clock. Offset = Clk - D.

**Liberty setup** = the optimum setup, but no earlier than the 10 % push-out edge: STA adds the stable Clk-to-Q after the clock, which holds only where Q is not pushed out past 10 %.

| corner | netlist | D edge | min D-to-Q | optimum setup | Clk-to-Q there | stable Clk-to-Q | fails below | 10 % push-out edge | **Liberty setup** |
|---|---|---|---|---|---|---|---|---|---|
| tt | extracted | rise | **411.5** | 76.3 | 335.2 | 311.4 | 43.9 | 74.7 | **76.3** |
| tt | extracted | fall | **446.1** | 115.7 | 330.4 | 315.3 | 93.9 | 108.0 | **115.7** |
| tt | bare | rise | **253.8** | 38.6 | 215.2 | 203.0 | 31.7 | 34.4 | **38.6** |
| tt | bare | fall | **263.8** | 82.0 | 181.8 | 174.0 | 68.0 | 76.1 | **82.0** |
| ss | extracted | rise | **701.7** | 147.6 | 554.1 | 514.0 | 92.3 | 143.9 | **147.6** |
| ss | extracted | fall | **778.2** | 218.5 | 559.7 | 531.5 | 166.8 | 204.8 | **218.5** |
| ss | bare | rise | **432.3** | 75.8 | 356.4 | 329.9 | 62.5 | 71.8 | **75.8** |
| ss | bare | fall | **453.0** | 154.2 | 298.9 | 284.1 | 120.0 | 145.0 | **154.2** |

Delay of the flip-flop = the worse (larger) of its two minimum D-to-Q: tt extracted 446.1, tt bare 263.8, ss extracted 778.2, ss bare 453.0 ps.

## Hold (ps)

Trailing edge = the data edge after the clock (D returns to its old level); offset = D - Clk. "rise" is Liberty's hold rise_constraint.

**Liberty hold** = the 10 % push-out edge, the end of the paper's hold zone (its Fig. 4: a late data transition may come after it). The offset that minimizes hold + Clk-to-Q (the setup's rule, applied to the trailing edge) is shown beside it.

| corner | netlist | trailing edge | min hold + Clk-to-Q at | 10 % push-out edge | fails below | stable Clk-to-Q | **Liberty hold** |
|---|---|---|---|---|---|---|---|
| tt | extracted | rise | -27.2 | -33.4 | -35.4 | 315.3 | **-33.4** |
| tt | extracted | fall | -23.5 | -29.3 | -68.6 | 311.4 | **-29.3** |
| tt | bare | rise | -17.9 | -22.2 | -24.3 | 174.0 | **-22.2** |
| tt | bare | fall | -35.0 | -35.2 | -49.8 | 203.0 | **-35.2** |
| ss | extracted | rise | -61.0 | -68.7 | -78.1 | 531.5 | **-68.7** |
| ss | extracted | fall | -39.5 | -43.6 | -119.3 | 514.0 | **-43.6** |
| ss | bare | rise | -35.5 | -43.5 | -47.7 | 284.1 | **-43.5** |
| ss | bare | fall | -54.9 | -49.1 | -84.6 | 329.9 | **-49.1** |

## Power at 250 MHz

16-cycle patterns; output-load energy excluded. Power in uW, PDP = delay x total power in fJ.

| corner | netlist | pattern | internal | local clock | local data | total | PDP |
|---|---|---|---|---|---|---|---|
| tt | extracted | alternating | 19.65 | 1.82 | 0.82 | 22.29 | 9.945 |
| tt | extracted | all ones | 10.59 | 1.82 | -0.00 | 12.41 | 5.537 |
| tt | extracted | all zeros | 10.58 | 1.82 | -0.00 | 12.41 | 5.535 |
| tt | extracted | pseudorandom | 15.12 | 1.82 | 0.41 | 17.36 | 7.744 |
| tt | bare | alternating | 9.85 | 1.25 | 0.52 | 11.62 | 3.064 |
| tt | bare | all ones | 4.32 | 1.25 | 0.00 | 5.56 | 1.468 |
| tt | bare | all zeros | 4.33 | 1.25 | -0.00 | 5.57 | 1.470 |
| tt | bare | pseudorandom | 7.09 | 1.25 | 0.26 | 8.60 | 2.268 |
| ss | extracted | alternating | 15.56 | 1.42 | 0.64 | 17.62 | 13.711 |
| ss | extracted | all ones | 8.37 | 1.42 | -0.00 | 9.79 | 7.618 |
| ss | extracted | all zeros | 8.36 | 1.42 | -0.00 | 9.78 | 7.614 |
| ss | extracted | pseudorandom | 11.97 | 1.42 | 0.32 | 13.71 | 10.671 |
| ss | bare | alternating | 7.58 | 0.98 | 0.40 | 8.95 | 4.057 |
| ss | bare | all ones | 3.32 | 0.97 | 0.00 | 4.29 | 1.945 |
| ss | bare | all zeros | 3.32 | 0.97 | 0.00 | 4.30 | 1.947 |
| ss | bare | pseudorandom | 5.45 | 0.97 | 0.20 | 6.63 | 3.003 |

Patterns: alternating `0101010101010101`, all ones `1111111111111111`, all zeros `0000000000000000`, pseudorandom `0000100110101111` (the pseudorandom one is the order-4 de Bruijn sequence).

## Checks

An independent re-simulation (harness/recheck.py: its own deck, timeline, step and ngspice trig/targ measures) of D-to-Q at each optimum and half a coarse step on either side of it, and of the stable Clk-to-Q, on the extracted netlist: within 1% or 2 ps.

Against the kit's Liberty: Clk-to-Q interpolated at the measured CLK rise slew and the Q load; setup at the measured CLK and D slews; CLK internal_power rise at the CLK rise slew plus fall at the CLK fall slew. The kit's setup and hold come from a 10 % Clk-to-Q push-out, not from the minimum D-to-Q, so they are compared in order, not in value.

Times in ns, energy in fJ, power in uW.

| check | measured | reference | limit | result |
|---|---|---|---|---|
| tt: D-to-Q at the optimum, D rise, re-simulated (ns) | 0.4113 | 0.4115 | within 0.004115 | ok |
| tt: fastest neighbour of the optimum, D rise, re-simulated, is not faster (ns) | 0.4368 | 0.4074 | greater | ok |
| tt: stable Clk-to-Q, Q rise, re-simulated (ns) | 0.3113 | 0.3114 | within 0.003114 | ok |
| tt: D-to-Q at the optimum, D fall, re-simulated (ns) | 0.4455 | 0.4461 | within 0.004461 | ok |
| tt: fastest neighbour of the optimum, D fall, re-simulated, is not faster (ns) | 0.4765 | 0.4416 | greater | ok |
| tt: stable Clk-to-Q, Q fall, re-simulated (ns) | 0.3153 | 0.3153 | within 0.003153 | ok |
| ss: D-to-Q at the optimum, D rise, re-simulated (ns) | 0.7016 | 0.7017 | within 0.007017 | ok |
| ss: fastest neighbour of the optimum, D rise, re-simulated, is not faster (ns) | 0.7437 | 0.6947 | greater | ok |
| ss: stable Clk-to-Q, Q rise, re-simulated (ns) | 0.5134 | 0.5140 | within 0.00514 | ok |
| ss: D-to-Q at the optimum, D fall, re-simulated (ns) | 0.7781 | 0.7782 | within 0.007782 | ok |
| ss: fastest neighbour of the optimum, D fall, re-simulated, is not faster (ns) | 0.8274 | 0.7705 | greater | ok |
| ss: stable Clk-to-Q, Q fall, re-simulated (ns) | 0.5313 | 0.5315 | within 0.005315 | ok |
| tt: stable Clk-to-Q, Q rise (ns) vs the kit's cell_rise | 0.3114 | 0.3022 | within 15% | ok |
| tt: stable Clk-to-Q, Q fall (ns) vs the kit's cell_fall | 0.3153 | 0.2901 | within 15% | ok |
| tt: optimum setup, D fall > D rise (ns) | 0.1157 | 0.0763 | greater | ok |
| tt: the kit's setup, fall > rise (ns) | 0.1014 | 0.0522 | greater | ok |
| tt: all-zeros internal energy per cycle (fJ) vs the kit's CLK internal_power rise + fall | 42.3339 | 40.3655 | within a factor 1.5 | ok |
| tt: internal power (uW), pseudorandom > all zeros | 15.1243 | 10.5835 | greater | ok |
| tt: internal power (uW), alternating > all zeros | 19.6468 | 10.5835 | greater | ok |
| ss: stable Clk-to-Q, Q rise (ns) vs the kit's cell_rise | 0.5140 | 0.6237 | within 20% | ok |
| ss: stable Clk-to-Q, Q fall (ns) vs the kit's cell_fall | 0.5315 | 0.5691 | within 20% | ok |
| ss: optimum setup, D fall > D rise (ns) | 0.2185 | 0.1476 | greater | ok |
| ss: the kit's setup, fall > rise (ns) | 0.2578 | 0.1249 | greater | ok |
| ss: all-zeros internal energy per cycle (fJ) vs the kit's CLK internal_power rise + fall | 33.4551 | 32.0366 | within a factor 1.5 | ok |
| ss: internal power (uW), pseudorandom > all zeros | 11.9718 | 8.3638 | greater | ok |
| ss: internal power (uW), alternating > all zeros | 15.5578 | 8.3638 | greater | ok |

## Plots

Clk-to-Q and D-to-Q (or hold + Clk-to-Q) against the offset, regions shaded, minimum marked:

- tt extracted: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_tt.png`
- tt bare: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_bare_tt.png`
- ss extracted: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_extracted_ss.png`
- ss bare: `build/harness/sky130_fd_sc_hd__dfxtp_1/sky130_fd_sc_hd__dfxtp_1_bare_ss.png`
