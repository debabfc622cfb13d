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
| flip-flop Liberty stage CPU | at most 150 s of CPU for the three corners (the project's goal for a flip-flop's characterization) | ec_dff_c2mos_1 316.9 s, ec_dff_ppc603_1 263.9 s at 3219967, where the constraint bench runs at ngspice reltol 1e-6 to give the right hold tables; at c8e1f29, run at the same time, 273.1 and 220.0 s (one run each, `python -m bench.liberty_speed run` on 2 cores while the machine's other cores ran two CI runs: reports/hold_convergence.md). The least of two runs at 10b2e2e on a quieter machine: 196.6 and 155.8 s (340.8 and 242.1 s at 2bfebde; reports/liberty_speed.md) | reports/liberty_speed.md: the constraint sessions restart from saved states, probe once per CLK slew and load the models by the section's lines, yet 74 to 81 % of the time they still simulate comes after the capturing clock edge (the method's wait to t_cap + 4 u), which no restart skips; reltol 1e-6 costs 1.16 to 1.20 x (reports/hold_convergence.md). Tried and not taken: a 0.2 ns lead-in for the characterizer's still points (ec_dff_ppc603_1's D rise_power at ss moved 1.6 %), reusing held states up to 2 u early (ec_dff_c2mos_1's tt setup fall at 0.01 / 0.01 ns moved 3.1 ps) |
| CI projection for the mission's cells on 2 cores | at most 45 minutes (the project's goal, under the mission's 60) | 96.1 min: `python -m bench.projection` on the record of `taskset -c 2,3 .venv/bin/python -m pytest -q -p no:cacheprovider --durations=120 tests` on a fresh clone of 0a4b532 (empty HOME, nothing else running: 52.1 min, 2347 tests passed, 88.9 min of CPU, use 0.85); a flip-flop's sign-off 11.7 min of CPU (the mean of ec_dff_c2mos_1 and ec_dff_ppc603_1), a C-element's 2.5, the arbiter's 4.8, the rest of CI 55.7 (the Release 1 block's stage among it); the 13 planned cells 108.1 | bench/projection.py: under 45 minutes at this run's use of its cores (0.85) the whole of CI may take 76.5 min of CPU, and the rest of CI alone takes 55.7 (the ORFS flows, the block, the harnesses, the race test and their checks), so the 13 cells would have 20.8 min: eight flip-flops' sign-offs alone take 93.6. The same suite's CPU per sign-off differs from run to run on this machine (a flip-flop's 8.4 min at 593c900). Closing it needs CI to sign off only the cells whose sources or flow code a landing changes, or more than 2 cores |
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
