# The Liberty stage's CPU at 2bfebde and at c8e1f29

Made by `python -m bench.liberty_speed report build/speed/before,build/speed2/before build/speed/after,build/speed2/after --report reports/liberty_speed.md` from the folders of `python -m bench.liberty_speed run` at commit 2bfebde (before, 2 runs) and c8e1f29 (after, 2 runs): each cell's stages compile, extract and liberty in check mode, one cell after the other, on 2 cores (`taskset -c 2,3`) of a machine whose other cores ran other work. The CPU seconds of the same work differ from run to run there, by up to a third for one session; each figure below is the least over the runs (another job only adds CPU seconds), and the time points ngspice kept give each session's work apart from the machine's load.

The goal (issue 48, item 4): a flip-flop's Liberty stage at most 150 s of CPU for the three corners.

## CPU seconds

ngspice CPU of each session (transients in brackets), before -> after; the stage: its process and every process it ran, the three corners at once.

| cell | corner | char | constraints | pulse widths |
|---|---|---|---|---|
| ec_dff_c2mos_1 | tt | 19.1 -> 13.0 | 63.0 (408) -> 34.5 (418) | 16.9 (65) -> 10.2 (65) |
| ec_dff_c2mos_1 | ss | 20.2 -> 14.4 | 53.6 (446) -> 31.0 (455) | 13.8 (66) -> 8.7 (66) |
| ec_dff_c2mos_1 | ff | 20.3 -> 13.6 | 108.1 (416) -> 50.8 (429) | 20.1 (64) -> 13.1 (64) |
| ec_dff_ppc603_1 | tt | 15.4 -> 9.7 | 49.4 (388) -> 30.9 (401) | 12.8 (67) -> 7.4 (67) |
| ec_dff_ppc603_1 | ss | 15.0 -> 9.9 | 39.5 (407) -> 25.1 (421) | 11.9 (74) -> 7.5 (74) |
| ec_dff_ppc603_1 | ff | 15.5 -> 9.5 | 64.7 (379) -> 39.1 (394) | 13.4 (66) -> 9.2 (66) |

The work of each session, the time points ngspice kept (thousands; the same at every run of the same code), before -> after:

| cell | corner | char | constraints | pulse widths |
|---|---|---|---|---|
| ec_dff_c2mos_1 | tt | 135 -> 135 | 490 -> 223 | 96 -> 73 |
| ec_dff_c2mos_1 | ss | 135 -> 135 | 401 -> 188 | 84 -> 64 |
| ec_dff_c2mos_1 | ff | 135 -> 135 | 812 -> 352 | 130 -> 99 |
| ec_dff_ppc603_1 | tt | 135 -> 135 | 481 -> 264 | 91 -> 69 |
| ec_dff_ppc603_1 | ss | 135 -> 135 | 365 -> 199 | 91 -> 70 |
| ec_dff_ppc603_1 | ff | 135 -> 135 | 653 -> 359 | 104 -> 79 |

The stage (s; the least over the runs, each run in brackets):

| cell | before | after | after / before | goal |
|---|---|---|---|---|
| ec_dff_c2mos_1 | 340.8 (344.5, 340.8) | 196.6 (205.9, 196.6) | 0.58 | not met (197 s) |
| ec_dff_ppc603_1 | 242.1 (242.1, 247.3) | 155.8 (155.8, 163.9) | 0.64 | not met (156 s) |

The largest difference of a restarted transient from its reference at its check (harness/timing.py, limit 1 mV): 0.059 mV (ec_dff_c2mos_1 at ff); by cell and corner: ec_dff_c2mos_1 tt 0.035, ec_dff_c2mos_1 ss 0.022, ec_dff_c2mos_1 ff 0.059, ec_dff_ppc603_1 tt 0.035, ec_dff_ppc603_1 ss 0.021, ec_dff_ppc603_1 ff 0.041 mV.

What is left: of the time the constraint session simulates at c8e1f29 (its probes and swept points), the share after the capturing clock edge (the clock's ramp, Q's response and the method's wait to tstop = t_cap + 4 u + the ramps' excess, which no restart skips): ec_dff_c2mos_1 tt 78% of 1906 ns, ec_dff_c2mos_1 ss 77% of 3039 ns, ec_dff_c2mos_1 ff 77% of 1552 ns, ec_dff_ppc603_1 tt 67% of 1364 ns, ec_dff_ppc603_1 ss 67% of 1975 ns, ec_dff_ppc603_1 ff 66% of 1134 ns.

## Entries

Per entry type, over the three corners: the largest change, the largest relative change and the largest use of the regeneration rule (1 % or, for delay, transition and constraint tables, 0.5 ps; views/lib_compare.py), before -> after, with the entry where that use lies. A use above 1 is an entry off.

### ec_dff_c2mos_1

| entry type | entries | largest change | largest relative | largest use | where |
|---|---|---|---|---|---|
| area | 3 | 0 | 0.000% | 0.000 | tt: area[0]: 17.5168 -> 17.5168 |
| cell_fall | 75 | 1e-07 | 0.000% | 0.000 | tt: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / cell_fall(del_1_5_5) values[10]: 0.272215 -> 0.272215 |
| cell_leakage_power | 3 | 2.48e-08 | 0.000% | 0.000 | tt: cell_leakage_power[0]: 0.0125656 -> 0.0125656 |
| cell_rise | 75 | 1e-06 | 0.000% | 0.000 | ff: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / cell_rise(del_1_5_5) values[12]: 0.307544 -> 0.307544 |
| fall_power (arc) | 75 | 2.3e-06 | 0.019% | 0.019 | ff: pin(Q) / internal_power() [related_pin CLK] / fall_power(power_outputs_5_5) values[14]: 0.0123266 -> 0.0123243 |
| fall_power (input pin) | 30 | 0 | 0.000% | 0.000 | tt: pin(CLK) / internal_power() / fall_power(power_inputs_5) values[0]: 0.0174565 -> 0.0174565 |
| fall_transition | 75 | 1e-07 | 0.000% | 0.000 | ff: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / fall_transition(del_1_5_5) values[11]: 0.0459526 -> 0.0459525 |
| hold_rising fall_constraint | 27 | 0.0002544 | 0.088% | 0.088 | ff: pin(D) / timing() [related_pin CLK, timing_type hold_rising] / fall_constraint(vio_3_3) values[4]: -0.198095 -> -0.19827 |
| hold_rising rise_constraint | 27 | 0.0002891 | 0.059% | 0.059 | ss: pin(D) / timing() [related_pin CLK, timing_type hold_rising] / rise_constraint(vio_3_3) values[2]: -0.486615 -> -0.486326 |
| leakage_power value | 24 | 1.98e-07 | 0.002% | 0.002 | tt: leakage_power() value[0]: 0.0124619 -> 0.0124617 |
| min_pulse_width fall_constraint | 9 | 0 | 0.000% | 0.000 | tt: pin(CLK) / timing() [related_pin CLK, timing_type min_pulse_width] / fall_constraint(width_3) values[0]: 0.351378 -> 0.351378 |
| min_pulse_width rise_constraint | 9 | 0 | 0.000% | 0.000 | tt: pin(CLK) / timing() [related_pin CLK, timing_type min_pulse_width] / rise_constraint(width_3) values[0]: 0.156901 -> 0.156901 |
| pin capacitance | 6 | 0 | 0.000% | 0.000 | tt: pin(CLK) capacitance[0]: 0.00153743 -> 0.00153743 |
| pin fall_capacitance | 6 | 0 | 0.000% | 0.000 | tt: pin(CLK) fall_capacitance[0]: 0.00153713 -> 0.00153713 |
| pin max_capacitance | 3 | 0 | 0.000% | 0.000 | tt: pin(Q) max_capacitance[0]: 0.0577 -> 0.0577 |
| pin max_transition | 9 | 0 | 0.000% | 0.000 | tt: pin(CLK) max_transition[0]: 1.5 -> 1.5 |
| pin rise_capacitance | 6 | 0 | 0.000% | 0.000 | tt: pin(CLK) rise_capacitance[0]: 0.00153774 -> 0.00153774 |
| rise_power (arc) | 75 | 1.26e-05 | 0.107% | 0.107 | tt: pin(Q) / internal_power() [related_pin CLK] / rise_power(power_outputs_5_5) values[14]: 0.0117883 -> 0.0118009 |
| rise_power (input pin) | 30 | 0 | 0.000% | 0.000 | tt: pin(CLK) / internal_power() / rise_power(power_inputs_5) values[0]: 0.0133033 -> 0.0133033 |
| rise_transition | 75 | 1e-07 | 0.000% | 0.000 | ss: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / rise_transition(del_1_5_5) values[11]: 0.176992 -> 0.176992 |
| setup_rising fall_constraint | 27 | 0.0005867 | 0.219% | 0.219 | tt: pin(D) / timing() [related_pin CLK, timing_type setup_rising] / fall_constraint(vio_3_3) values[0]: 0.206726 -> 0.206274 |
| setup_rising rise_constraint | 27 | 0.0005507 | 0.501% | 0.182 | ff: pin(D) / timing() [related_pin CLK, timing_type setup_rising] / rise_constraint(vio_3_3) values[1]: 0.0435754 -> 0.0436665 |
| timing violation_delay_degrade_pct | 3 | 0 | 0.000% | 0.000 | tt: pin(CLK) / timing() [related_pin CLK, timing_type min_pulse_width] violation_delay_degrade_pct[0]: 10 -> 10 |

Entries off: none.

### ec_dff_ppc603_1

| entry type | entries | largest change | largest relative | largest use | where |
|---|---|---|---|---|---|
| area | 3 | 0 | 0.000% | 0.000 | tt: area[0]: 17.5168 -> 17.5168 |
| cell_fall | 75 | 1e-07 | 0.000% | 0.000 | tt: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / cell_fall(del_1_5_5) values[0]: 0.151716 -> 0.151716 |
| cell_leakage_power | 3 | 2.93e-08 | 0.000% | 0.000 | tt: cell_leakage_power[0]: 0.0124267 -> 0.0124267 |
| cell_rise | 75 | 1e-06 | 0.000% | 0.000 | tt: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / cell_rise(del_1_5_5) values[6]: 0.151195 -> 0.151195 |
| fall_power (arc) | 75 | 2e-06 | 0.011% | 0.011 | ff: pin(Q) / internal_power() [related_pin CLK] / fall_power(power_outputs_5_5) values[14]: 0.0187285 -> 0.0187265 |
| fall_power (input pin) | 30 | 0 | 0.000% | 0.000 | tt: pin(CLK) / internal_power() / fall_power(power_inputs_5) values[0]: 0.0134284 -> 0.0134284 |
| fall_transition | 75 | 1e-07 | 0.000% | 0.000 | tt: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / fall_transition(del_1_5_5) values[12]: 0.106831 -> 0.10683 |
| hold_rising fall_constraint | 27 | 0.0002054 | 0.185% | 0.033 | ss: pin(D) / timing() [related_pin CLK, timing_type hold_rising] / fall_constraint(vio_3_3) values[2]: 0.630615 -> 0.630821 |
| hold_rising rise_constraint | 27 | 0.0001429 | 0.233% | 0.035 | tt: pin(D) / timing() [related_pin CLK, timing_type hold_rising] / rise_constraint(vio_3_3) values[2]: 0.170795 -> 0.170855 |
| leakage_power value | 24 | 1.08e-07 | 0.001% | 0.001 | tt: leakage_power() value[0]: 0.0123169 -> 0.012317 |
| min_pulse_width fall_constraint | 9 | 0 | 0.000% | 0.000 | tt: pin(CLK) / timing() [related_pin CLK, timing_type min_pulse_width] / fall_constraint(width_3) values[0]: 0.243973 -> 0.243973 |
| min_pulse_width rise_constraint | 9 | 0 | 0.000% | 0.000 | tt: pin(CLK) / timing() [related_pin CLK, timing_type min_pulse_width] / rise_constraint(width_3) values[0]: 0.120909 -> 0.120909 |
| pin capacitance | 6 | 0 | 0.000% | 0.000 | tt: pin(CLK) capacitance[0]: 0.00414568 -> 0.00414568 |
| pin fall_capacitance | 6 | 0 | 0.000% | 0.000 | tt: pin(CLK) fall_capacitance[0]: 0.00413781 -> 0.00413781 |
| pin max_capacitance | 3 | 0 | 0.000% | 0.000 | tt: pin(Q) max_capacitance[0]: 0.0576 -> 0.0576 |
| pin max_transition | 9 | 0 | 0.000% | 0.000 | tt: pin(CLK) max_transition[0]: 0.5 -> 0.5 |
| pin rise_capacitance | 6 | 0 | 0.000% | 0.000 | tt: pin(CLK) rise_capacitance[0]: 0.00415356 -> 0.00415356 |
| rise_power (arc) | 75 | 1.6e-06 | 0.020% | 0.020 | ss: pin(Q) / internal_power() [related_pin CLK] / rise_power(power_outputs_5_5) values[9]: 0.0079623 -> 0.0079607 |
| rise_power (input pin) | 30 | 0 | 0.000% | 0.000 | tt: pin(CLK) / internal_power() / rise_power(power_inputs_5) values[0]: 0.000164 -> 0.000164 |
| rise_transition | 75 | 0 | 0.000% | 0.000 | tt: pin(Q) / timing() [related_pin CLK, timing_type rising_edge] / rise_transition(del_1_5_5) values[0]: 0.0771629 -> 0.0771629 |
| setup_rising fall_constraint | 27 | 0.0004092 | 0.043% | 0.043 | tt: pin(D) / timing() [related_pin CLK, timing_type setup_rising] / fall_constraint(vio_3_3) values[2]: 0.723903 -> 0.724214 |
| setup_rising rise_constraint | 27 | 0.004786 | 0.597% | 0.597 | tt: pin(D) / timing() [related_pin CLK, timing_type setup_rising] / rise_constraint(vio_3_3) values[8]: 0.806711 -> 0.801925 |
| timing violation_delay_degrade_pct | 3 | 0 | 0.000% | 0.000 | tt: pin(CLK) / timing() [related_pin CLK, timing_type min_pulse_width] violation_delay_degrade_pct[0]: 10 -> 10 |

Entries off: none.

