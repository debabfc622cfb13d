# What the library does not do yet

The one list of what the library does not do yet, against the mission
(`../shared/MISSION.md`). CI prints this file; a release is tagged only when both
tables are empty. A row goes when CI checks the thing, never before.
`python -m views.unmet` (run by `tests/test_unmet.py`) keeps the list honest: the
mission's cells (`cells/planned.txt`) against the folders of `cells/`, each cell's
sites against its floor (`stick/floor.py`), each goal of `reports/dff_compare.md`
against the figure rows, and each row's words against the mission.

## Figures not met

| figure | target | now | where |
|---|---|---|---|
| ec_c2_1 area above floor | its floor: 7 sites (2.98 um for its device rows) | 9 sites, floor 7 sites | cells/ec_c2_1/ec_c2_1.stick: the two rows of 6 gates and 6 contacts need 2.98 um; the 0.23 um slot grid, the poly contacts between the rows and the li1/met1 routing take the other 1.16 um |
| ec_c2a_1 area above floor | its floor: 5 sites (2.20 um for its device rows) | 6 sites, floor 5 sites | cells/ec_c2a_1/ec_c2a_1.stick: 4 gates with contacts between need 2.20 um at 0.21 um contact-to-gate pitch; drawn on the 0.23 um slot grid they take slots 2..10 (2.76 um) |
| flip-flop Liberty stage CPU | at most 150 s of CPU for the three corners (the project's goal for a flip-flop's characterization) | ec_dff_c2mos_1 552 s, ec_dff_ppc603_1 418 s in CI at fcdff00 (reports/ci_time.md, run C: `CI=true PYTEST_ADDOPTS=--durations=0 taskset -c 6,7 bash .ci/run`, nothing else running, 2bfebde's took 697 and 518 s the same day, run A); 316.9 and 263.9 s at 3219967, where the constraint bench runs at ngspice reltol 1e-6 to give the right hold tables; at c8e1f29, run at the same time, 273.1 and 220.0 s (one run each, `python -m bench.liberty_speed run` on 2 cores while the machine's other cores ran two CI runs: reports/hold_convergence.md). The least of two runs at 10b2e2e on a quieter machine: 196.6 and 155.8 s (340.8 and 242.1 s at 2bfebde; reports/liberty_speed.md) | reports/liberty_speed.md: the constraint sessions restart from saved states, probe once per CLK slew and load the models by the section's lines, yet 74 to 81 % of the time they still simulate comes after the capturing clock edge (the method's wait to t_cap + 4 u), which no restart skips; reltol 1e-6 costs 1.16 to 1.20 x (reports/hold_convergence.md). Tried and not taken: a 0.2 ns lead-in for the characterizer's still points (ec_dff_ppc603_1's D rise_power at ss moved 1.6 %), reusing held states up to 2 u early (ec_dff_c2mos_1's tt setup fall at 0.01 / 0.01 ns moved 3.1 ps) |
| CI on 2 cores at the five cells | at most 30 minutes (the project's goal, issue 48) | 51 min 18 s of pytest (52 min 52 s in all, 2480 tests passed): `CI=true PYTEST_ADDOPTS=--durations=0 taskset -c 6,7 bash .ci/run` on a fresh clone of fcdff00 (empty HOME, nothing else running; reports/ci_time.md, run C); 2bfebde took 80 min 9 s the same day beside fcdff00, against 47 min 8 s on the day its issue measured it | reports/ci_time.md: the session used its cores 0.88 of the time, so only less CPU (90.1 min) shortens it; the two flip-flops' sign-offs took 776 and 595 s of it, the gcd flow 500, the race runs 438, the Release 1 block's job 303, the harness on dfxtp_1 242 |
| a flip-flop's sign-off CPU | at most 5 minutes of CPU (the project's goal, issue 48) | 11.4 min, the mean of ec_dff_c2mos_1's 776 s and ec_dff_ppc603_1's 595 s, in `CI=true PYTEST_ADDOPTS=--durations=0 taskset -c 6,7 bash .ci/run` on a fresh clone of fcdff00 (empty HOME, nothing else running; reports/ci_time.md, run C); 17.0 min at 2bfebde the same day | its Liberty stage is 71 % of it (the row 'flip-flop Liberty stage CPU'); its cross stage 96 and 69 s, its extracted simulation 75 and 55 s |
| the rest of CI's CPU | at most 25 minutes of CPU (the project's goal, issue 48) | 56.4 min (all but the sign-offs: the background fixture jobs 36.3, the tests' own 20.1), in `CI=true PYTEST_ADDOPTS=--durations=0 taskset -c 6,7 bash .ci/run` on a fresh clone of fcdff00 (empty HOME, nothing else running; reports/ci_time.md, run C); 86.1 min at 2bfebde the same day | reports/ci_time.md, the background jobs: the gcd flow with the recipe 500 s, the race runs of both flip-flops at tt, ss and ff 438 s, the Release 1 block 303 s, the harness on dfxtp_1 242 s |
| CI on all the machine's cores | at most 15 minutes (the project's goal, issue 48) | 20 min 05 s of pytest (21 min 33 s in all, 2480 tests passed): `CI=true PYTEST_ADDOPTS=--durations=0 taskset -c 0-7 bash .ci/run` on a fresh clone of fcdff00 (empty HOME, nothing else running; reports/ci_time.md, run D) | reports/ci_time.md, run D: the session's CPU grew to 103.8 min on 8 cores (90.1 on 2) and used them 0.65 of the time; the central cells' tests wait for their sign-offs, the longest of which (ec_dff_c2mos_1) took 532 s of wall there |
| CI projection for the mission's cells and blocks on 2 cores | at most 45 minutes (the project's goal, under the mission's 60) | 116.0 min: `python -m bench.projection` on the record of `CI=true PYTEST_ADDOPTS=--durations=0 taskset -c 6,7 bash .ci/run` on a fresh clone of fcdff00 (empty HOME, nothing else running; reports/ci_time.md, run C): the 13 planned cells 107.6 min of CPU (a flip-flop's sign-off 11.4, a C-element's 2.7, the arbiter's 5.6), the 6 planned blocks 47.6 (each at the Release 1 block's 7.9), the rest of CI 48.4, use of the cores 0.88; 145.5 min at 2bfebde the same day | bench/projection.py: under 45 minutes at 0.88 the whole may take 79.2 min of CPU; the eight flip-flops' sign-offs alone take 91.2. Closing it needs less CPU per flip-flop sign-off and per block, or more than 2 cores (the mission rebuilds every cell at every landing) |
| ec_dff_ppc603_1 area | at most 0.75 x dfxtp_1 (the goal of its issue: 6 double sites, 15.01 um2) | 0.88 x: 7 double sites, 17.52 um2 against 20.02 um2 (reports/dff_compare.md, Goals; reports/area.md) | cells/ec_dff_ppc603_1/ec_dff_ppc603_1.stick: its upper tier holds the slave latch on one strip and the local clock inverter on a strip of its own, and that row's floor is 3.08 um, above 6 sites (2.76 um). Five devices reach a rail (the three inverters and the two feedback stacks), so three rail contacts and two strips at least; the strips' ends are D, Q, CKB and one rail contact. Nets cross between the tiers only in poly, past the p rows: with the master in the lower tier and the slave in the upper, MB (a diffusion node in both) crosses on the master feedback's gate column, 0.075 um from the upper strips on each side. No arrangement of 6 sites was found in the session that drew it: the others tried put MB and M across the tiers on columns that collide with gates of the other tier |
| ec_dff_c2mos_1 PDP pseudorandom at ss | at most 0.8 x dfxtp_1 | 0.85 x (9.03 fJ against 10.67 fJ); at tt 0.77 x, met | reports/dff_compare.md (Goals): the harness on both extractions at ss (1.60 V, 100 C); ec_dff_c2mos_1 sits at its area floor, so no device can be widened within its 7 sites |
| ec_dff_ppc603_1 race test planted fault | caught: the pair of the patched copy fails at skew 0 at some corner | not caught: the pair of the patched copy passes at skew 0 at tt, ss and ff, margins 164.1, 515.6 and 85.9 ps (the cell's own 218.8, 460.9 and 132.8 ps), the independent re-check agreeing at each; past the margin the pair first fails where FF1's Q rises while FF2's Q is 1 (Q2 Q1 D 1 0 1 before the edge) at tt (171.9 ps) and ff (93.8 ps), and where FF1's Q falls while FF2's Q is 0 (0 1 0) at ss (523.4 ps), the state where the cell's own first fails at every corner (`python -m harness.race ec_dff_ppc603_1 --netlist` on the patched copy's extraction, at d1e6ca1 with the Liberty work of the next commit in the working tree) | tests/patches/ec_dff_ppc603_1_slow_clock_inverter.patch (both devices of the local clock inverter at L 0.60 um, 4 x, its nfet 0.42 um wide); tests/test_race.py (test_planted_slow_clock_inverter: the copy compiled, extracted and matched to the patched schematic in netgen, then the race verdict at skew 0 at tt, ss and ff, one transient a corner; the margins above are from the full search of the command named). The slowed inverter takes 54.7 ps of the margin at tt and 46.9 ps at ff and adds 54.7 ps at ss; the least margin of the copy, 85.9 ps at ff, is extra skew to the second stage's clock that the pair of the copy still holds |

## Not built yet

Kinds: cell, block, structure, view, proof, planted fault, CI check, next.

| what | kind | where in the mission | mission says | now |
|---|---|---|---|---|
| ec_dff_hlff_1 | cell | Release 2: remaining cells | "ec_dff_hlff_1" | no folder |
| ec_dff_sdff_1 | cell | Release 2: remaining cells | "ec_dff_sdff_1" | no folder |
| ec_dff_sstc_1 | cell | Release 2: remaining cells | "ec_dff_sstc_1" | no folder |
| ec_dff_saff_1 | cell | Release 2: remaining cells | "ec_dff_saff_1 (differential, sense-amplifier style)" | no folder |
| ec_c2r_1 | cell | Release 2: remaining cells | "ec_c2r_1 (with reset)" | no folder |
| ec_c3_1 | cell | Release 2: remaining cells | "ec_c3_1" | no folder |
| ec_latch_1 | cell | Release 2: remaining cells | "ec_latch_1" | no folder |
| ec_dff_c2mos_2 | cell | Release 2: remaining cells | "ec_dff_c2mos_2" | no folder |
| self-timed ring of C-elements | structure | Release 3: shuttle structures | "Self-timed ring of C-elements with a selectable token count." | not built |
| reference inverter ring | structure | Release 3: shuttle structures | "Reference inverter ring from kit cells." | not built |
| D-to-Clk offset macro | structure | Release 3: shuttle structures | "D-to-Clk offset macro: tapped kit-buffer delay line and mux feeding any DUT flip-flop." | not built |
| mutex skew macro | structure | Release 3: shuttle structures | "Mutex skew macro." | not built |
| addressable 8x8 DUT flip-flop array | structure | Release 3: shuttle structures | "Addressable 8x8 array of mixed DUT flip-flops with scan readout and a ring divider." | not built |
| Verilog with specify blocks, delays from Liberty | view | Release 2: timing views; CI | "Verilog delays come from the Liberty file" | the Verilog models carry no delays |
| a one-page datasheet per cell | view | Release 2: timing views | "a one-page datasheet per cell" | none |
| KLayout XOR against the kit's cells | CI check | CI | "a KLayout XOR of diffusion, poly and first metal finds no cell equal to a kit cell" | not built |
| stated swing of reduced-swing cells | CI check | CI | "reduced-swing cells must also reach a stated swing" | no such check (no reduced-swing cell yet; ec_dff_saff_1 may be one) |
| hold-race test of the hybrid cells | proof | Release 2: timing views | "Hybrid cells (HLFF, SDFF) get a hold-race test: a back-to-back shift pair with zero logic between the stages." | not built |
| ring period prediction | proof | Release 3: proof | "Ring period predicted post-extraction at both corners." | not built |
| offset macro's setup match | proof | Release 3: proof | "The offset macro's measured setup matches the cell's Liberty value within the macro's tap step." | not built |
| sizing sweep for the PDP minimum | next | Next | "a generalized-width sizing sweep for the PDP minimum per cell" | not built |
| more corners under make | next | Next | "more corners under make" | Liberty at tt, ss and ff (lib/ectype_ring__*.lib); the extracted simulation and the harness at tt and ss only; sf and fs under no target |
| pad-limited floorplan | next | Next | "a pad-limited floorplan" | not built |
