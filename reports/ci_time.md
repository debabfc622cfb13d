# CI's time at 2bfebde and at fcdff00 (issue 48)

The goals of issue 48, on two cores nothing else uses: CI at most 30 minutes at today's
five cells, a flip-flop's sign-off at most 5 minutes of CPU, the rest of CI at most 25
minutes of CPU, the projection for the mission's 13 cells and 6 blocks at most 45
minutes; on all the machine's cores, CI at most 15 minutes. The issue's own run of
2bfebde: 47 min 46 s, 61.1 min of CPU, use of the cores 0.65, projection 88.0 min.

## The runs

Each run: a fresh `git clone` of the commit beside a copy of `../shared`, an empty HOME,
`CI=true PYTEST_ADDOPTS=--durations=0 taskset -c CORES /usr/bin/time -f "WALL %e USER %U
SYS %S" bash .ci/run`, on this 8-core machine on 2026-12-19.

- A, before: 2bfebde on cores 4,5; B, after: fcdff00 on cores 6,7; A and B at the same
  time, nothing else running. Both green. A: 2347 passed, pytest 1 h 20 min 09 s, 81 min
  44 s in all, 136.6 min of CPU. B: 2480 passed, pytest 49 min 53 s, 51 min 30 s in all,
  89.0 min of CPU ("in all" and its CPU: `/usr/bin/time`, the package installs included).
- C: fcdff00 alone on cores 6,7, nothing else running. Green: 2480 passed, pytest 51 min
  18 s, 52 min 52 s in all, 91.6 min of CPU.
- D: fcdff00 alone on all 8 cores (`taskset -c 0-7`), nothing else running. Green: 2480
  passed, pytest 20 min 05 s, 21 min 33 s in all, 105.3 min of CPU; the session's 103.8
  min of CPU used its 8 cores 0.65 of the time.

The machine was slower on this day than on the day of the issue's run: A took 81 min 44 s
in all against the issue's 47 min 46 s for the same commit. The load of the second run
explains little of it: a fixed Python loop on an idle core took 6.2 s beside A and B and
5.6 s beside A alone. A and B, side by side, compare the two commits; the goals are
judged on C and D.

## Goals

| goal | before (A) | after (B, beside A) | after (C, alone) | met |
|---|---|---|---|---|
| CI on 2 cores, at most 30 min (pytest's session) | 80.2 min | 49.9 min | 51.3 min | not met |
| a flip-flop's sign-off, at most 5 min of CPU (the mean of the two) | 17.0 min | 10.2 min | 11.4 min | not met |
| the rest of CI (all but the sign-offs), at most 25 min of CPU | 86.1 min | 57.2 min | 56.4 min | not met |
| the projection, 13 cells and 6 blocks, at most 45 min | 145.5 min (13 cells, no block counted at 2bfebde) | 109.1 min | 116.0 min | not met |
| use of the cores, at least 0.85 (item 1) | 0.84 | 0.88 | 0.88 | met |
| the cross stage, at most a third of before (item 3) | 306 and 273 s | 82 and 60 s (0.27 and 0.22 x) | 96 and 69 s | met beside A |
| a flip-flop's Liberty stage, at most 150 s of CPU (item 4) | 697 and 518 s | 481 and 386 s | 552 and 418 s | not met |
| CI on all 8 cores, at most 15 min | - | - | D: 20.1 min | not met |

The figures per flip-flop are ec_dff_c2mos_1's, then ec_dff_ppc603_1's. A figure of this
day is not a figure of the issue's day: A ran 1.70 x the issue's wall time (80.2 against
47.1 min of pytest) and 2.2 x its CPU (the session's 135.1 against 61.1 min). Scaled by
those ratios, C would have been about 30 min of wall (51.3 / 1.70) and a flip-flop's
sign-off about 5.2 min of CPU (11.4 / 2.21) and D about 12 min (20.1 / 1.70) on the
issue's day; that is arithmetic on two runs, not a measurement, and the goals stay rows
of UNMET.md until a run meets them.

## The session (A -> B)

From `python -m bench.records before.json after.json`: after.json is the
build/ci_times.json that B's session left; before.json is A's own build/ci_times.json (the
session's wall and CPU and each sign-off's) with each test's wall seconds and each
sign-off's stages from `python -m bench.records from-run` on A's output, time file and
build folder (2bfebde's record holds neither). Pytest's session alone, without the
package installs.

| | before | after |
|---|---|---|
| wall (min) | 80.16 | 49.89 |
| CPU (min) | 135.06 | 87.46 |
| use of the cores (CPU / (cores x wall)) | 0.84 | 0.88 |
| sign-offs' CPU (min) | 48.96 | 30.24 |
| fixture jobs' CPU (min) | 0.00 | 37.75 |
| the rest: CPU less the sign-offs' (min) | 86.10 | 57.22 |

2bfebde had no background fixture jobs (its fixtures ran inside the tests): its 0.00 is
none, not a figure.

## Each sign-off by stage, CPU seconds (A -> B)

| cell | compile | drc | extract | klayout | lvs | sim | lef | liberty | sta | cross | report | skew | total |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ec_c2_1 | 0 -> 0 | 2 -> 2 | 1 -> 1 | 34 -> 37 | 2 -> 3 | 31 -> 11 | 1 -> 1 | 130 -> 83 | 6 -> 9 | 48 -> 9 | 0 -> 0 | - -> - | 255 -> 157 |
| ec_c2a_1 | 0 -> 0 | 2 -> 2 | 1 -> 1 | 35 -> 41 | 2 -> 2 | 19 -> 6 | 1 -> 1 | 107 -> 55 | 7 -> 7 | 41 -> 10 | 0 -> 1 | - -> - | 215 -> 125 |
| ec_dff_c2mos_1 | 0 -> 0 | 2 -> 2 | 1 -> 1 | 34 -> 38 | 3 -> 3 | 93 -> 66 | 1 -> 1 | 697 -> 481 | 7 -> 6 | 306 -> 82 | 1 -> 1 | - -> - | 1143 -> 680 |
| ec_dff_ppc603_1 | 0 -> 0 | 2 -> 2 | 1 -> 1 | 32 -> 35 | 3 -> 3 | 66 -> 53 | 1 -> 1 | 518 -> 386 | 5 -> 6 | 273 -> 60 | 0 -> 1 | - -> - | 901 -> 548 |
| ec_mutex_1 | 0 -> 0 | 2 -> 2 | 1 -> 1 | 35 -> 38 | 2 -> 3 | 28 -> 15 | 1 -> 1 | 212 -> 168 | 7 -> 8 | 55 -> 11 | 0 -> 1 | 81 -> 55 | 424 -> 304 |

The cross stage (item 3): ec_dff_c2mos_1 306 -> 82 s (0.27 x), ec_dff_ppc603_1 273 -> 60 s
(0.22 x), both at most a third of before in the same conditions; the C-elements' 48 -> 9
and 41 -> 10 s, the arbiter's 55 -> 11 s. The Liberty stage (item 4): ec_dff_c2mos_1 697
-> 481 s, ec_dff_ppc603_1 518 -> 386 s here, 2.5 to 3.2 x the goal of 150 s; the least
of two runs of the stage alone on a quieter day were 196.6 and 155.8 s
(reports/liberty_speed.md, at 10b2e2e, before the constraint bench's tolerance was
tightened at 3219967, which costs 1.16 to 1.20 x: reports/hold_convergence.md).

## The 20 heaviest tests of either run, CPU and wall seconds of their own (A -> B)

(a fixture's work that moved into a background job is no longer a test's: it is in the jobs' table)

| test | CPU before | CPU after | wall before | wall after |
|---|---|---|---|---|
| tests/test_block_sim.py::test_a_bypassed_shift_register_stage_fails_the_read_back | - | 72.7 | 79.9 | 72.5 |
| tests/test_double_height.py::test_keeper_cut_fails_the_static_hold | - | 66.2 | 40.2 | 127.8 |
| tests/test_flipflop.py::test_keeper_cuts_fail_the_static_hold | - | 59.4 | 44.0 | 70.2 |
| tests/test_flipflop.py::test_sim_schematic_tt_ss | - | 57.5 | 35.2 | 130.6 |
| tests/test_min_pulse_width.py::test_undamaged_file_passes_the_same_run[tt] | - | 43.7 | - | 22.5 |
| tests/test_cell_faults.py::test_li_spacing_one_grid_step_past_the_rule[1.185-0.165-True] | - | 21.7 | 39.8 | 39.1 |
| tests/test_cell_faults.py::test_li_spacing_one_grid_step_past_the_rule[1.19-0.17-False] | - | 21.6 | 37.3 | 142.1 |
| tests/test_block.py::test_planted_fault_pin_stub_only_mr_drc_sees | - | 21.5 | 24.4 | 21.3 |
| tests/test_double_height.py::test_end_cap_near_the_top_edge_fails_the_stacked_double_rows | - | 21.2 | 20.0 | 138.4 |
| tests/test_orfs.py::test_the_users_own_pdn_hooks_still_run | - | 20.4 | 18.0 | 20.0 |
| tests/test_cell_faults.py::test_spacing_cut_fails_both_drc_decks | - | 20.0 | 20.6 | 120.5 |
| tests/test_crosscheck.py::test_undamaged_file_passes_the_same_run[ec_c2_1-ff-leakage] | - | 17.8 | - | 11.0 |
| tests/test_block.py::test_planted_fault_small_met3_fails_mr_drc | - | 17.2 | 15.9 | 17.1 |
| tests/test_block.py::test_fewer_kit_inverters_than_rows_stops_the_floorplan | - | 15.6 | 16.5 | 15.3 |
| tests/test_race.py::test_planted_slow_clock_inverter | - | 14.7 | 117.1 | 9.3 |
| tests/test_ff_timing.py::test_undamaged_file_passes_the_small_run | - | 14.7 | - | 8.1 |
| tests/test_race.py::test_planted_late_master_fails | - | 14.6 | 27.2 | 14.4 |
| tests/test_harness.py::test_resimulation_catches_a_halved_delay_and_a_maximum | - | 11.0 | 18.8 | 5.6 |
| tests/test_harness.py::test_kit_figures_have_the_right_size | - | 10.9 | 13.5 | 10.9 |
| tests/test_harness.py::test_synthetic_kit_figures_pass[ss] | - | 10.9 | 13.9 | 10.9 |

## The 20 tests of either run with the most wall seconds (A -> B)

(a record made from a run's durations has no test's CPU; a test's wall seconds include its waits for a sign-off or a job)

| test | CPU before | CPU after | wall before | wall after |
|---|---|---|---|---|
| tests/test_handshake.py::test_runs_write_their_results | - | 0.0 | 941.0 | 0.0 |
| tests/test_lvs.py::test_w_and_l_just_past_and_just_inside_the_tolerance[ec_c2_1-nfet-w-past above] | - | 7.7 | - | 433.1 |
| tests/test_cell_faults.py::test_only_contact_of_a_node_removed_fails_lvs | - | 6.5 | 2.9 | 381.7 |
| tests/test_orfs.py::test_gcd_with_the_recipe_passes_every_check | - | 0.0 | 361.9 | 0.0 |
| tests/test_race.py::test_race_gate_on_the_signed_off_extraction[ec_dff_c2mos_1] | - | 0.0 | 354.7 | 0.0 |
| tests/test_min_pulse_width.py::test_committed_file_passes[tt] | - | - | 223.1 | - |
| tests/test_handshake_mutex.py::test_real_figures | - | 0.0 | 222.5 | 0.0 |
| tests/test_block.py::test_release1_passes_every_stage | - | 0.0 | 218.9 | 0.0 |
| tests/test_harness.py::test_harness_runs_and_writes_its_views | - | 0.0 | 207.7 | 0.0 |
| tests/test_handshake.py::test_a_cut_gate_fails_the_bench | - | 4.2 | 203.3 | 14.3 |
| tests/test_cell_faults.py::test_li_spacing_one_grid_step_past_the_rule[1.19-0.17-False] | - | 21.6 | 37.3 | 142.1 |
| tests/test_double_height.py::test_end_cap_near_the_top_edge_fails_the_stacked_double_rows | - | 21.2 | 20.0 | 138.4 |
| tests/test_flipflop.py::test_sim_schematic_tt_ss | - | 57.5 | 35.2 | 130.6 |
| tests/test_double_height.py::test_keeper_cut_fails_the_static_hold | - | 66.2 | 40.2 | 127.8 |
| tests/test_cell_faults.py::test_spacing_cut_fails_both_drc_decks | - | 20.0 | 20.6 | 120.5 |
| tests/test_race.py::test_planted_slow_clock_inverter | - | 14.7 | 117.1 | 9.3 |
| tests/test_orfs.py::test_ec_cells_passes_every_check | - | 0.0 | 109.3 | 0.0 |
| tests/test_ff_timing.py::test_resimulation_passes_and_catches_each_planted_fault | - | - | 104.4 | - |
| tests/test_harness.py::test_c2mos_agrees_with_its_independent_resimulation | - | 0.0 | 97.3 | 0.0 |
| tests/test_harness.py::test_ppc603_agrees_with_its_independent_resimulation | - | 0.0 | 91.8 | 0.0 |

## The background jobs of B, CPU and wall seconds

| job | CPU | wall |
|---|---|---|
| signoff ec_dff_c2mos_1 | 680.6 | 1117.0 |
| signoff ec_dff_ppc603_1 | 549.0 | 903.1 |
| test_orfs::gcd_flow | 518.6 | 415.0 |
| test_race::runs | 489.4 | 329.6 |
| signoff ec_mutex_1 | 304.3 | 877.4 |
| conftest::release1_run | 277.6 | 307.2 |
| test_harness::dfxtp | 259.8 | 282.7 |
| test_handshake_mutex::real_runs | 163.2 | 168.5 |
| signoff ec_c2_1 | 158.0 | 895.6 |
| test_orfs::cells_flow | 125.7 | 432.4 |
| signoff ec_c2a_1 | 125.2 | 628.9 |
| test_harness::c2mos_runs | 116.5 | 104.9 |
| test_orfs::no_hooks_flow | 111.6 | 167.3 |
| test_harness::ppc603_runs | 109.9 | 167.7 |
| test_handshake::real_runs | 92.7 | 124.2 |

## Projection (`python -m bench.projection` on each run's record)

| | A (2bfebde) | B (fcdff00) | C (fcdff00, alone) |
|---|---|---|---|
| sign-off, flip-flop (min of CPU, the mean of the two) | 17.0 | 10.2 | 11.4 |
| sign-off, state-holding (the two C-elements) | 3.9 | 2.4 | 2.7 |
| sign-off, arbiter | 7.1 | 5.1 | 5.6 |
| the Release 1 block (its job and the tests of its stage) | in the rest | 7.5 | 7.9 |
| the rest of CI | 86.1 | 49.7 | 48.4 |
| the 13 planned cells | 159.0 | 96.4 | 107.6 |
| the 6 planned blocks (5 at the Release 1 block's cost) | not counted | 45.2 | 47.6 |
| use of the cores | 0.84 | 0.88 | 0.88 |
| projected CI on 2 cores (min) | 145.5 | 109.1 | 116.0 |

2bfebde's projection counted no block and held the Release 1 block in the rest. At C's
figures the eight flip-flops alone take 91.2 min of CPU, the rest of CI and the six
blocks another 96.0: under 45 minutes at 0.88 the whole may take 79.2 min of CPU. Even at
the issue's day's speed (about 2.2 x less CPU for the same work) the projection would be
about 52 min (116.0 / 2.21). Closing it needs less CPU per flip-flop sign-off (its
Liberty stage is 71 % of it) and per block, or more cores; signing off only the cells a landing changes is not
an option (the mission rebuilds every cell at every landing).

## What each item of the issue became

1. Both cores busy (c2202db, a3ad219, c8abd4e, ecb2c5f, d0d5b63, 1a370da, cc73fd5,
   cfe9088): every sign-off and the heaviest module fixtures (the Release 1 block, the
   race runs, the flip-flop harness on dfxtp_1 and on each flip-flop, the handshake
   harnesses, the three ORFS flows) run as processes of their own beside the tests
   (tests/background.py), each started once the sign-off stages it reads are done and a
   job slot stands idle; a tool run under a slot may run one tool of its own in its
   parent's slot. Use of the cores: 0.84 -> 0.88 in A and B, 0.88 in C. A's 0.84
   against the issue's 0.65 for the same commit: the use of the cores moved with the
   day too, for a reason not found here.
2. Each planted fault on the least run that sees it (51be4cc, 2e7030c, 69535ab): the
   cross stage's planted faults on one corner, one part, the middle point or the fastest
   clock, each beside the same run on the undamaged file
   (`test_undamaged_file_passes_the_same_run`, `test_undamaged_file_passes_the_small_run`);
   the mutex's removed filter at its sweep's one point at skew 0 at tt; ec_dff_ppc603_1's
   slowed clock inverter by the race verdict at skew 0 at each corner; the li spacing
   fault by both KLayout decks on the cell between taps. No planted fault, just-past case
   or check left CI: B ran 2480 tests against A's 2347.
3. The cross stage at a fixed list of points per table (40e2e72: signoff/points.py, the
   corners within the pins' limits and the middle, each once; 32f512b: the found
   differences re-measured with the final step control). A value off by 2x at a point the
   list does not sample still fails, by the library's comparison of committed and
   regenerated figures (tests/test_crosscheck.py, the test whose docstring begins "One
   value of one table off by 2x at a point the list does not sample").
4. The Liberty stage (10ccdc0, f856afd, c8e1f29, 2a7f2da): restarts from saved states,
   one probe per CLK slew, the characterizer's points by alter, the model section loaded
   by its own lines; reports/liberty_speed.md gives each session's CPU and time points
   and every entry's move (none past the 1 % / 0.5 ps rule). Then 3219967 ran the
   constraint bench at reltol 1e-6, a correction (reports/hold_convergence.md): not met,
   a row of UNMET.md.
5. Results computed once per run: the harness runs are module fixtures run once a session
   in the background (c2202db) and every test reads them; test_sim reads the sign-off's
   own sim tables instead of a second run (69535ab); the race gate's tests read one run
   of the race runs job. Nothing is kept from one run to the next: every session signs
   off every cell from its source.
6. `make bench` prints, last, `python -m bench.projection`: the 20 tests with the most CPU
   of their own, every background job, each kind's sign-off CPU by stage, and the
   projection with the blocks of blocks/planned.txt, each not built at the Release 1
   block's measured cost (c2202db).

## Every committed figure's change (2bfebde -> fcdff00)

Only lib/ changed among the committed figures (reports/ gained liberty_speed.md,
hold_convergence.md and this file; no other report's figure moved). `python -m
views.lib_moves 2bfebde's lib/ectype_ring__CORNER.lib lib/ectype_ring__CORNER.lib --cell
CELL` for each of the five cells at tt, ss and ff, the largest use of the regeneration
rule (views/lib_compare.py: 1 %, or 0.5 ps for a delay, transition or constraint entry)
over the three corners, by entry type, and that entry's change; a use above 1 is past
the rule. The 70 other pairs of a cell and an entry type (every delay, transition,
capacitance, area, input pin power and limit) moved by less than 0.0005 of the rule.

| cell | entry type | entries | largest use of the rule | its change | where |
|---|---|---|---|---|---|
| ec_c2_1 | fall_power (arc) | 150 | 0.010 | 1.9e-06 (0.010%) | ff, values[14]: 0.0185979 -> 0.0185998 |
| ec_c2_1 | leakage_power value | 18 | 0.001 | 5.4e-08 (0.001%) | tt: leakage_power() value[0]: 0.00408029 -> 0.00408026 |
| ec_c2_1 | rise_power (arc) | 150 | 0.014 | 1.6e-06 (0.014%) | ss, values[14]: 0.0110553 -> 0.0110537 |
| ec_c2a_1 | fall_power (arc) | 75 | 0.010 | 1.1e-06 (0.010%) | ss, values[14]: 0.0107839 -> 0.0107828 |
| ec_c2a_1 | rise_power (arc) | 150 | 0.020 | 1.6e-06 (0.020%) | ss, values[9]: 0.0079984 -> 0.008 |
| ec_mutex_1 | fall_power (arc) | 150 | 0.060 | 8.8e-06 (0.060%) | ff, values[14]: 0.014746 -> 0.0147548 |
| ec_mutex_1 | rise_power (arc) | 300 | 0.060 | 8.8e-06 (0.060%) | ff, values[14]: 0.014746 -> 0.0147548 |
| ec_dff_c2mos_1 | fall_power (arc) | 75 | 0.019 | 2.3e-06 (0.019%) | ff, values[14]: 0.0123266 -> 0.0123243 |
| ec_dff_c2mos_1 | hold_rising fall_constraint | 27 | 4.254 | 0.002127 (13.353%) | tt, values[3]: 0.0180571 -> 0.01593 |
| ec_dff_c2mos_1 | hold_rising rise_constraint | 27 | 1.234 | 0.0006168 (1.662%) | tt, values[6]: -0.0364982 -> -0.037115 |
| ec_dff_c2mos_1 | leakage_power value | 24 | 0.002 | 1.98e-07 (0.002%) | tt: leakage_power() value[0]: 0.0124619 -> 0.0124617 |
| ec_dff_c2mos_1 | min_pulse_width fall_constraint | 9 | 0.257 | 0.0008994 (0.257%) | tt, values[0]: 0.351378 -> 0.350478 |
| ec_dff_c2mos_1 | min_pulse_width rise_constraint | 9 | 0.639 | 0.0006446 (0.639%) | ff, values[0]: 0.100212 -> 0.100857 |
| ec_dff_c2mos_1 | rise_power (arc) | 75 | 0.107 | 1.26e-05 (0.107%) | tt, values[14]: 0.0117883 -> 0.0118009 |
| ec_dff_c2mos_1 | setup_rising fall_constraint | 27 | 2.818 | 0.002829 (2.818%) | tt, values[3]: 0.097554 -> 0.100383 |
| ec_dff_c2mos_1 | setup_rising rise_constraint | 27 | 1.081 | 0.001123 (5.997%) | ss, values[3]: -0.0095564 -> -0.0090157 |
| ec_dff_ppc603_1 | fall_power (arc) | 75 | 0.011 | 2e-06 (0.011%) | ff, values[14]: 0.0187285 -> 0.0187265 |
| ec_dff_ppc603_1 | hold_rising fall_constraint | 27 | 4.373 | 0.002187 (33.527%) | tt, values[6]: 0.0153166 -> 0.01313 |
| ec_dff_ppc603_1 | hold_rising rise_constraint | 27 | 3.428 | 0.001714 (6.724%) | tt, values[1]: 0.02378 -> 0.0254941 |
| ec_dff_ppc603_1 | min_pulse_width fall_constraint | 9 | 0.207 | 0.0005029 (0.207%) | tt, values[0]: 0.243973 -> 0.24347 |
| ec_dff_ppc603_1 | min_pulse_width rise_constraint | 9 | 0.405 | 0.0004916 (0.405%) | tt, values[0]: 0.120909 -> 0.121401 |
| ec_dff_ppc603_1 | rise_power (arc) | 75 | 0.020 | 1.6e-06 (0.020%) | ss, values[9]: 0.0079623 -> 0.0079607 |
| ec_dff_ppc603_1 | setup_rising fall_constraint | 27 | 1.077 | 0.000548 (1.077%) | tt, values[6]: 0.0503488 -> 0.0508968 |
| ec_dff_ppc603_1 | setup_rising rise_constraint | 27 | 1.954 | 0.004955 (1.954%) | ss, values[3]: 0.24859 -> 0.253545 |

Past the rule: only the flip-flops' setup and hold tables, moved by the bench's
correction at 3219967 (ngspice reltol 1e-6 and the hold point's lead). The largest
change of any entry since 2bfebde is 8.8 ps, ec_dff_ppc603_1's hold of D rising at ss
(8.9 ps against cfe9088's file at CLK slew 0.01 ns, D slew 1.5 ns, where the old figure
failed the cross stage: reports/hold_convergence.md). The speed work up to c8e1f29 moved
every flip-flop entry within the rule (reports/liberty_speed.md).
