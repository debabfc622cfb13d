# ectype-ring: SKY130 test-structure cells.
#   make library          every cell through sign-off, its views (the Liberty files of lib/,
#                         one per corner) and reports, and the Release 1 block
#   make test             the test suite (planted faults included)
#   make cell CELL=name   sign off one cell by name (check mode: committed views must match)
#   make block            the Release 1 block (blocks/release1) through OpenROAD-flow-scripts
#                         with the recipe and block.signoff: writes reports/block_r1.md
#   make orfs             the test design of every cell through OpenROAD-flow-scripts with the
#                         library's recipe (orfs/ectype_ring.mk), and the recipe's checks
#   make orfs-gcd         ORFS's gcd as shipped and with the recipe; writes reports/orfs_gcd.md
#   make harness CELL=c   the flip-flop harness at tt and ss: prints its table, writes its report
#   make reports          area, topology, harness of dfxtp_1, our flip-flops beside it, the handshake
#                         cells' harness
#   make finder-compare   the Liberty finder against the harness's finder on the flip-flop,
#                         both at every corner: writes reports/constraint_finder.md
#   make bench            print the wall and CPU time of each stage, and the CI projection
#                         for the mission's cells (from the last make test on 2 cores)
#   make race             the race-through test of back-to-back flip-flops (RACE_CELLS, our
#                         cells signed off first) at tt, ss and ff: writes reports/race.md
# Each target first makes the project's venv (scripts/setup_venv.sh).

# every folder of cells/ that holds a description is a cell of the library
CELLS ?= $(patsubst cells/%/,%,$(sort $(dir $(wildcard cells/*/*.toml))))
CELL ?= ec_c2_1
HARNESS_CELLS ?= sky130_fd_sc_hd__dfxtp_1
HANDSHAKE_CELLS ?= ec_c2_1 ec_c2a_1 ec_mutex_1
RACE_CELLS ?= ec_dff_ppc603_1 ec_dff_c2mos_1 sky130_fd_sc_hd__dfxtp_1
VPY := .venv/bin/python
export PYTHONPATH := $(CURDIR)

.PHONY: venv library cell block orfs orfs-gcd harness test bench reports finder-compare race

venv:
	bash scripts/setup_venv.sh

library: venv
	$(VPY) -m signoff.cell $(CELLS) --update
	$(VPY) -m views.library
	for f in lib/*.lib; do $(VPY) -m signoff.library_check $$f || exit 1; done
	$(MAKE) block
	$(VPY) -m orfs.run ec_cells --decks
	$(MAKE) reports

reports: venv
	$(VPY) -m views.area_report > /dev/null
	$(VPY) -m schematic.topology_choice
	for c in $(HARNESS_CELLS); do $(VPY) -m harness.run $$c --report || exit 1; done
	for c in $(HANDSHAKE_CELLS); do $(VPY) -m harness.handshake $$c --report || exit 1; done
	$(VPY) -m harness.compare --run

cell: venv
	$(VPY) -m signoff.cell $(CELL)

block: venv
	$(VPY) -m block.signoff blocks/release1 --report reports/block_r1.md

orfs: venv
	$(VPY) -m orfs.run ec_cells --decks

orfs-gcd: venv
	$(VPY) -m orfs.gcd_report

harness: venv
	$(VPY) -m harness.run $(CELL) --report

test: venv
	$(VPY) -m pytest -q -p no:cacheprovider tests

bench: venv
	$(VPY) -m bench.bench

finder-compare: venv
	$(VPY) -m harness.finder_compare

race: venv
	$(VPY) -m harness.race $(RACE_CELLS) --report
