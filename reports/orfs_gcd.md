# ORFS's gcd with and without the library

Made by `make orfs-gcd` (`python -m orfs.gcd_report`) at commit c5bf647, on 6 cores, with OpenROAD-flow-scripts in /opt/orfs/flow (Makefile sha1 9df72b3a79ee, scripts/variables.yaml sha1 64161acac00c; OpenROAD 26Q2; Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0)).
The design is $FLOW_HOME/designs/sky130hd/gcd as shipped (its 1.1 ns clock, CORE_UTILIZATION 40, OPENROAD_HIERARCHICAL 1); the second column adds only the line `include orfs/ectype_ring.mk` to a copy of its config.mk. Figures from 6_final.odb with 6_final.spef (orfs/final_check.tcl): logic area is every instance but fill and tap cells; utilization is logic over core area; register data pins are all_registers -data_pins (an enable flip-flop has two), timed when both their setup and hold slack are finite. At this clock the kit-only run already misses setup: compare the columns, not against zero.

| | as shipped | with the library |
|---|---|---|
| instances: logic, tap, fill (total) | 471, 72, 162 (705) | 470, 72, 171 (713) |
| flip-flops by cell | sky130_fd_sc_hd__dfxtp_1 x2, sky130_fd_sc_hd__dfxtp_4 x1, sky130_fd_sc_hd__edfxtp_1 x32 | ec_dff_c2mos_1 x3, sky130_fd_sc_hd__edfxtp_1 x32 |
| logic area (um2) | 5121.2 | 5087.4 |
| core area (um2) | 5540.3 | 5540.3 |
| utilization | 0.924 | 0.918 |
| worst setup slack (ns) | -1.531 | -1.600 |
| TNS (ns) | -69.999 | -74.683 |
| timed register data pins | 67 of 67 | 67 of 67 |
| power (mW) | 8.907 | 8.767 |
| flow wall time, Verilog to 6_final.gds (s) | 427 | 405 |

The recipe's checks on the run with the library (PASS; Magic's drc(full) finds 2 errors in the as-shipped run too, so the run with the library must have no more; the rules are listed below):

- router violations: 0
- check_power_grid VSS: ok
- check_power_grid VDD: ok
- multi-row instances: 3, each with ground, power, ground rails under its bottom, middle and top edges: yes
- LVS (ec-lvs, netgen): circuits match uniquely
- sky130A.lydrc: 0 items
- sky130A_mr.drc: 0 items
- Magic drc(full): 2 items

Magic's drc(full) on each run's 6_final.gds, by rule: as shipped poly overlap of poly contact < 0.08um in one direction (licon.8a): 2; with the library poly overlap of poly contact < 0.08um in one direction (licon.8a): 2.
