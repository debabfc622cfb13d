# Block release1: sign-off

Made by `python -m block.signoff blocks/release1` at commit fc7fb26, 2 cores; PASS.

- die 51.06 x 27.20 um (1388.8 um2), core 40.02 x 16.32 um (653.1 um2), 6 single rows
- utilization 0.642 (cells other than tap and fill: 419.2 um2)

| cell | instances |
|---|---|
| ec_c2_1 | 3 |
| ec_c2a_1 | 1 |
| ec_dff_c2mos_1 | 8 |
| ec_mutex_1 | 1 |
| sky130_fd_sc_hd__clkbuf_4 | 3 |
| sky130_fd_sc_hd__clkdlybuf4s50_1 | 18 |
| sky130_fd_sc_hd__fill_1 | 19 |
| sky130_fd_sc_hd__fill_2 | 12 |
| sky130_fd_sc_hd__fill_4 | 10 |
| sky130_fd_sc_hd__fill_8 | 12 |
| sky130_fd_sc_hd__inv_1 | 6 |
| sky130_fd_sc_hd__tapvpwrvgnd_1 | 8 |

| row | kit taps | fill cells | kit inverters |
|---|---|---|---|
| ROW_3 | 2 | 8 | 1 |
| ROW_4 | 1 | 8 | 1 |
| ROW_5 | 1 | 8 | 1 |
| ROW_6 | 1 | 9 | 1 |
| ROW_7 | 1 | 11 | 1 |
| ROW_8 | 2 | 9 | 1 |

- router violations 0; check_power_grid VDD ok, VSS ok
- double-height instances 9, 0 off their rails
- LVS: circuits match uniquely
- DRC sky130A.lydrc: 0
- DRC sky130A_mr.drc: 0
- DRC Magic drc(full): 0

| corner | Liberty | RC rules | worst setup slack ns | worst hold slack ns | shift-register hold slack ns |
|---|---|---|---|---|---|
| tt | ectype_ring__tt_025C_1v80 | rules.openrcx.sky130A.nom.calibre | 2.643 | 0.243 | 0.243 |
| ss | ectype_ring__ss_100C_1v60 | rules.openrcx.sky130A.max.calibre | 1.625 | 0.538 | 0.538 |
| ff | ectype_ring__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre | 3.076 | 0.125 | 0.125 |

- extracted simulation: PASS
- extraction 6.1 s: 434 transistors, 4412 parasitic capacitors (1322 of 0 F)
- tt: ngspice 58.8 s, 201 samples, 0 unlike Icarus or undecided
- ss: ngspice 56.1 s, 201 samples, 0 unlike Icarus or undecided

The timer's clock-to-output arrival of each clocked output under the bench's load and edge, against the greatest delay of the extracted simulation (block/arrivals.py: within 15 % or 30 ps):

| corner | sense | ports | timer ns | simulation, greatest ns | difference |
|---|---|---|---|---|---|
| tt | rise | 9 | 1.209 to 1.293 | 1.365 to 1.444 | -12.5 to -9.3 % |
| tt | fall | 9 | 1.025 to 1.105 | 1.128 to 1.228 | -10.8 to -8.3 % |
| ss | rise | 9 | 2.149 to 2.305 | 2.183 to 2.308 | -4.0 to -0.1 % |
| ss | fall | 9 | 1.853 to 1.993 | 1.869 to 2.023 | -2.5 to +0.0 % |

| stage | wall s | CPU s |
|---|---|---|
| flow | 56.5 | 61.1 |
| check | 22.1 | 22.8 |
| census | 0.0 | 0.0 |
| timing | 1.5 | 2.3 |
| sim | 65.1 | 121.2 |
| cross | 0.9 | 1.6 |

