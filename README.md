# ectype-ring

Compact sequential and handshake standard cells for SKY130 (`sky130A`), drawn
from text stick diagrams, signed off with the open tools, and placed in routed
test blocks for a university shuttle. The cells abut `sky130_fd_sc_hd`: 2.72 um
rows, 0.46 um sites, met1 rails 0.48 um, pins on li1. Large cells are double
height (5.44 um) on a site of our own, `ec_dbl` (0.46 x 5.44 um, in
`tech/ec_sites.lef`): VGND on both outer rails, VPWR in the middle.

Today the library holds five cells: `ec_c2_1` (a static two-input Muller
C-element), `ec_c2a_1` (a static asymmetric C-element: B acts on the rise
only), two positive-edge D flip-flops, `ec_dff_c2mos_1` (the modified C2MOS
master-slave latch of the flip-flop comparison paper, 24 transistors, double
height, 7 sites, at its floor: 17.52 um2 against the kit's
`sky130_fd_sc_hd__dfxtp_1` at 20.02 um2; `reports/area.md`) and
`ec_dff_ppc603_1` (the paper's PowerPC 603 master-slave latch: a transmission
gate into each latch, clocked feedback, one local clock inverter; 18
transistors, double height, 7 sites at its floor as drawn, 17.52 um2; faster
and of about half dfxtp_1's PDP on the harness's bench, `reports/dff_compare.md`;
characterized and to be used with clock transitions up to 0.5 ns, above which
it turns transparent around the clock edge), and `ec_mutex_1`,
a two-way mutual-exclusion element (a cross-coupled NAND2 latch with a
metastability filter on each grant, 12 transistors, double height, 5 sites, at
its floor: 12.51 um2; its request-skew sweep on the extracted netlist finds no
skew, down to the latch's balance, at which both grants rise; `cells/ec_mutex_1/README.md`). The Release 1
block (`blocks/release1/`, `reports/block_r1.md`) holds every Release 1 cell: an
8-bit shift register of `ec_dff_c2mos_1`, a 4-stage Muller FIFO control of
`ec_c2a_1` and `ec_c2_1`, and one `ec_mutex_1` arbiter, placed and routed by
OpenROAD-flow-scripts with the library's recipe, timed at tt, ss and ff from its
spec and simulated after extraction. The flip-flop harness (`reports/harness_dfxtp_1.md`, proven on `dfxtp_1`)
puts `ec_dff_c2mos_1` beside `dfxtp_1` on one bench (`reports/dff_compare.md`),
and its method gives the flip-flop's Liberty setup and hold tables. The
library's Liberty is one file per corner holding every cell, as the kit ships
its own: `lib/ectype_ring__tt_025C_1v80.lib`, `__ss_100C_1v60.lib` and
`__ff_n40C_1v95.lib` (below).

## The two commands

On a fresh machine of the project's kind (Magic, netgen, KLayout, ngspice,
OpenROAD/OpenSTA, Icarus Verilog and the sky130A kit at `$PDK_ROOT`, as on the
`chip` image), from the repository root:

```
make library    # every cell through sign-off, its views and reports (harness included), the routed block and the ORFS test design
make test       # the test suite, planted faults included (51 minutes on 2 cores at fcdff00: How long CI takes)
```

Both first make the project's venv (`.venv`, Python 3.11, Hdl21 7.0.0 with
sky130-hdl21 7.0.0, matplotlib for the harness's plots and liberty-parser, which
reads every Liberty file, pinned in `scripts/requirements.txt`) with
`scripts/setup_venv.sh`. Every package the mission names is served; none had
to be replaced.

Other targets:

```
make cell CELL=ec_c2_1   # sign off one cell by name; committed LEF/Liberty must match
make block               # the Release 1 block (blocks/release1) through OpenROAD-flow-scripts
                         # with the recipe, then block.signoff: the recipe's checks, the row
                         # census, timing at tt, ss, ff, the extracted block in ngspice;
                         # writes reports/block_r1.md (work folder build/blocks/release1)
make orfs                # the test design of every cell through OpenROAD-flow-scripts with the
                         # recipe, and the recipe's checks, both KLayout decks included (build/orfs)
make orfs-gcd            # ORFS's gcd as shipped and with the recipe: reports/orfs_gcd.md
make harness CELL=sky130_fd_sc_hd__dfxtp_1
                         # the flip-flop harness at tt and ss: prints its table, writes
                         # reports/harness_dfxtp_1.md, JSON and plots under build/harness/
make reports             # area, topology, dfxtp_1's harness report, our flip-flops
                         # beside it (harness.compare --run: reports/dff_compare.md), and
                         # the handshake cells' harness (reports/harness_handshake.md)
make bench               # print the wall and CPU time of each stage (the ORFS flows and the
                         # harness included), the Liberty finder's transients, and the CI
                         # projection for the mission's cells (bench/projection.py)
make finder-compare      # the Liberty finder against the harness's own finder on the
                         # flip-flop, every corner: reports/constraint_finder.md
```

`make library` rewrites the committed views (`cells/<cell>/<cell>.lef`, the
library's Liberty files `lib/ectype_ring__<corner>.lib`, named after the kit's
corners) and `reports/`; GDS, extraction, DEF and logs stay under `build/`, which
git ignores.

## Folders, one per stage

| folder | what |
|---|---|
| `cells/<cell>/` | everything of one cell: its description (`.toml`), stick diagram (`.stick`), hand-written Hdl21 schematic (`.schematic.py`), Verilog model (`.v`), committed LEF and Liberty |
| `cells/planned.txt` | every cell the mission names, built or not, with its release and kind (read by the `UNMET.md` check and the CI projection) |
| `common/` | kit paths (`nokit`), build folders, the cell-description reader (`description.py`), tool runs (`run.py`) and the run's job slots that they share (`jobs.py`), whole-file writes (`files.py`) |
| `schematic/` | devices shared by the schematics, the netlister (`python -m schematic.netlist CELL OUT`), the ec_c2_1 topology study |
| `stick/` | our stick-diagram compiler (`GRAMMAR.md` is its grammar): `.stick` -> Magic `.mag`; `floor.py`, the least width the kit's rules allow for a cell's device rows |
| `signoff/` | Magic DRC and extraction, the kit's KLayout deck, netgen LVS, ngspice checks, the arbiter's request-skew sweep (`mutex_sweep.py`), LEF check, OpenSTA read, the independent Liberty bench (`crosscheck.py`), the flip-flop's independent setup/hold/CLK->Q check (`ff_check.py`); `signoff/cell.py` runs them in order; `library_check.py` checks a library file (cells, tables, limits, OpenSTA on every arc's min and max path and report_power) |
| `views/` | Liberty characterization (`liberty.py`), the library files (`library.py`), Liberty reading with liberty-parser (`libread.py`) and comparison (`lib_compare.py`), area report, the `UNMET.md` check (`unmet.py`) |
| `lib/` | the library's Liberty, one file per corner (tt, ss, ff) holding every cell |
| `harness/` | the flip-flop harness: bench, ngspice session, sweeps, power, checks, report, plots; Liberty setup and hold tables by its method (`constraints.py`) with its own finder (`liberty_sweep.py`, compared with the harness's by `finder_compare.py`); our flip-flops beside dfxtp_1 (`compare.py`); the same method on two-input handshake cells and the arbiter (`handshake.py`, `hs_bench.py`, `hs_report.py`) |
| `blocks/<block>/` | a routed block, as an ORFS design folder: Verilog, `constraint.sdc`, `config.mk` (which includes the recipe), `timing.toml` (the timing spec), `stimulus.txt` (what the extracted block is driven with); `blocks/release1/` is the Release 1 block; `blocks/planned.txt` lists every block the mission names, built or not (read by the CI projection) |
| `block/` | the one sign-off program of any block folder (`python -m block.signoff BLOCK_DIR`): the flow, the recipe's checks, the row census, timing per corner (`timing.py`), the extracted block in ngspice against Icarus (`sim.py`); `row_inverters.tcl` puts a kit inverter in every row |
| `orfs/` | the library in OpenROAD-flow-scripts: the recipe a design includes (`ectype_ring.mk`), its PDN hooks, its LVS (`lvs.py`) and checks (`check.py`, `final_check.tcl`), what they read of a DEF (`defread.py`) and do with the merged GDS (`layout.py`), the test design of every cell (`designs/ec_cells/`), the runner (`run.py`) and gcd's side-by-side report (`gcd_report.py`) |
| `bench/` | stage timings, the heaviest tests of the last CI record and the CI projection (`projection.py`) (print, assert nothing) |
| `tests/` | pytest; inputs we write in `tests/cases/`, files from elsewhere in `tests/fixtures/`; the session's order (`stages.txt`, `ci_order.py`) and its background work (`background.py`: the sign-offs and the heavy fixtures beside the tests) |
| `reports/` | generated reports that are committed (area, topology choice, harness of dfxtp_1, flip-flop comparison, handshake cells' harness, the two constraint finders side by side) |

## A cell is a folder

A new cell of a known kind is a new folder `cells/<cell>/` and nothing else:
`make library`, the tests and the bench find every folder that holds a
description. The description is plain TOML that the flow reads (stick compile
checks its pins, the extracted simulation takes its stimulus and expected
values from it, the characterizer its arcs, the Verilog model is checked
against it). `cells/ec_c2a_1/ec_c2a_1.toml`:

```toml
kind = "state-holding"    # combinational | state-holding | flip-flop | arbiter
rows = 1                  # height in 2.72 um cell rows
kit_peer = "sky130_fd_sc_hd__o21a_1"   # the nearest kit cell, beside it in the area report

[pins]                    # NAME = "DIRECTION ROLE [SUPPLY]"
A    = "input data"
B    = "input data"
Y    = "output data"
VPWR = "inout supply power"
VGND = "inout supply ground"
VPB  = "inout supply nwell"
VNB  = "inout supply pwell"

# Next Y from A, B and Y, as Liberty's statetable writes it:
# L low, H high, - either, N no change (Y holds).
[statetable]
inputs = "A B"
state  = "Y"
table  = """
L - : - : L
H H : - : H
H L : - : N
"""
```

A combinational cell gives `[function]` with `Y = "!(A & B)"` instead. Every
(inputs, state) pair must match exactly one row; a bad description gets
`FILE:LINE: message` before any stage writes a file. An arbiter
(`cells/ec_mutex_1/ec_mutex_1.toml`: `kind = "arbiter"`, inputs of role `request`,
outputs of role `grant`) gives a statetable too, where a next state may be `X`:
the race of two requests that rise together from no grant, which no stimulus
drives (the request-skew sweep covers it); its description is refused if any row
raises two grants or a request alone is not granted. A flip-flop
(`cells/ec_dff_c2mos_1/ec_dff_c2mos_1.toml`, `rows = 2`) gives Liberty's ff
group instead:

```toml
kind = "flip-flop"
rows = 2
[pins]
CLK  = "input clock"
D    = "input data"
Q    = "output data"
# VPWR, VGND, VPB, VNB as above
[ff]                      # at each rising edge of clocked_on, Q takes next_state
clocked_on = "CLK"
next_state = "D"
```

## Double height

A cell with `rows = 2` is drawn with `cell NAME sites N rows 2` in its stick
diagram (`stick/GRAMMAR.md`, "Double height"): two tiers of device rows, the
upper one mirrored, gates that serve some rows only (a clocked stack with CK on
its nfet and CKB on its pfet), nets crossing the middle rail in poly. Its LEF
is on `ec_dbl`; it is checked between kit taps in both of its rows, beside
itself, a mirrored copy and kit cells in both rows (the upper flipped), and
under a second double row stacked on top sharing VGND. In a block, ORFS
gets the site through the recipe's `ADDITIONAL_SITES` (`initialize_floorplan
-additional_sites ec_dbl`); `pdngen` runs with the double rows taken out (KIT-NOTES,
"OpenROAD-flow-scripts with the library's cells"), which `check_power_grid` on both
supply nets, a check of the rails under every placed double-height cell and LVS
prove.

## A routed block (`blocks/`, `block/`)

A block is a folder like a design of OpenROAD-flow-scripts: its Verilog,
`constraint.sdc`, `config.mk` (which includes the recipe, `orfs/ectype_ring.mk`, and
may name the cells it uses: `EC_CELLS`), `timing.toml` (the timing spec) and
`stimulus.txt` (what its extracted netlist is driven with and must do). One program
signs off any such folder: `python -m block.signoff blocks/release1 [--work DIR]
[--report FILE]` (`make block` writes `reports/block_r1.md`). Its six stages, each
timed:

1. `flow`: `make finish` of ORFS on the folder's `config.mk`, platform sky130hd. The
   block's `POST_TAPCELL_TCL` (`block/row_inverters.tcl`) fixes one of its kit
   inverters in every row before placement (the mission's Template).
2. `check`: the recipe's `make ec-check EC_DECKS=1` (below): router, both supply nets'
   `check_power_grid`, the rails under every double-height cell, LVS, Magic
   `drc(full)` and both kit KLayout decks on the merged GDS.
3. `census`: every single-height row of `6_final.def` holds a kit tap, a fill cell and
   a kit inverter.
4. `timing` (`block/timing.py`, `block/corner_sta.tcl`): OpenROAD's timer on
   `6_final.odb` at tt, ss and ff, each with the kit's and the library's Liberty of that
   corner and parasitics extracted by OpenRCX with the kit's rule file of that corner
   (`rules.openrcx.sky130A.{nom,max,min}.calibre`: tt with nominal RC, ss with
   maximum, ff with minimum; the program's own table, `FLOW_RC`, which the spec's
   corner-RC pairs must equal); the SDC the flow wrote
   (`6_final.sdc`), and the libraries and rule file each run reports having read, are
   compared with `timing.toml`; setup met where the spec asks it (ss), hold where it
   asks it (tt, ff), on every register pin and on the shift register's back-to-back
   chain, whose stages must be wired Q to D with no cell between.
5. `sim` (`block/sim.py`, `block/stimulus.py`): Magic's extraction of `6_final.gds`
   with parasitic capacitances in ngspice at tt and ss (one thread each), driven as
   `stimulus.txt` says; every sample is compared with Icarus on the routed netlist
   `6_final.v` with the kit's and the library's Verilog models, and the block's stated
   behaviour is checked: Release 1's 8-bit pattern read back bit-exact at the parallel
   and the serial output, the FIFO's tokens leaving in the order they entered, the
   arbiter granting both requesters in turn and never both.
6. `cross` (`block/arrivals.py`): the timer's clock-to-output arrival of every clocked
   output, rise and fall, at tt and ss under the bench's load and edge and without
   derates, against the greatest delay the extracted simulation shows for it, within
   15 % or 30 ps.

The Release 1 block (`blocks/release1/release1.v`) is three parts side by side: eight
`ec_dff_c2mos_1` back to back on one clock; a 4-stage Muller FIFO control whose stage 0
is `ec_c2a_1`, with the left acknowledge taken from stage 1 so that the asymmetric stage
behaves as a symmetric one under a sender that waits for it (the Verilog's header says
why); one `ec_mutex_1`. Its die is six rows high, with a power grid of its own
(`blocks/release1/pdn.tcl`: the platform's met5 pitch of 27.2 um gives no met5 strap of
the second net in six rows). `reports/block_r1.md` holds its figures and the command
and commit that made them.

## Use the library in ORFS (`orfs/`)

After `make library` (which builds each cell's GDS and reference SPICE under `build/`),
a design of OpenROAD-flow-scripts on `sky130hd` takes the library with one line at the
end of its `config.mk`:

```
include /path/to/ectype-ring/orfs/ectype_ring.mk
```

**What it sets**, in ORFS's own variables:
- `ADDITIONAL_LEFS`: `tech/ec_sites.lef` first (ORFS reads the tech LEF before these, and
  a cell's site must be known before the cell; listed after it, detailed placement fails
  with DPL-0036), then every cell's LEF;
- `ADDITIONAL_LIBS`: the tt file, `lib/ectype_ring__tt_025C_1v80.lib`, the corner ORFS
  times on sky130hd;
- `ADDITIONAL_GDS`: every cell's `build/<cell>/<cell>.gds`; a missing one (or a missing
  reference SPICE, `build/<cell>/ref.spice`, which `ec-lvs` reads) stops make with one
  line naming it and asking for `make library` (`EC_BUILD` moves that folder);
- `ADDITIONAL_SITES`: `ec_dbl`, so that `initialize_floorplan` makes double rows;
- `PRE_PDN_TCL` and `POST_PDN_TCL` (`orfs/pdn_pre.tcl`, `orfs/pdn_post.tcl`): pdngen's
  followpins take each met1 rail's net from the orientation of the row under it, and a
  double row is one row of one orientation, so it would get VDD on an outer edge, where
  its cells have VGND (the router and the KLayout decks do not see that short; LVS
  does). The hooks take the rows of other sites out while pdngen runs and put them back
  after, so the rails alternate as the single rows do: VGND, VPWR, VGND under every
  double-height cell. Hooks that the design set before the include line still run, its
  PRE hook before the rows are taken out and its POST hook after they are back;
- `DONT_USE_CELLS`: nothing by default. Synthesis may then map the design's plain D
  flip-flops to the library's (every flip-flop of the library has setup and hold arcs;
  on ORFS's gcd Yosys picks `ec_dff_c2mos_1`, of the smallest area of that function with
  `ec_dff_ppc603_1`). Set
  `EC_FLIPFLOPS = 0` before the include line to add the library's flip-flops to
  `DONT_USE_CELLS`, for a design that wants only the C-elements and the mutex (which
  synthesis never infers: instantiate them). A design that names the cells it uses
  (`EC_CELLS = ec_c2_1 ec_mutex_1` before the include line, as `blocks/release1` does)
  gets the LEFs, GDS and reference SPICE of those alone, so only their sign-offs must
  have run, and the other cells go to `DONT_USE_CELLS`; a name that is not a cell stops
  make with one line naming it.

**What it does not do**: time ss and ff during the flow (`block/timing.py` times a
block's finished run at the three corners). The other corners' files are
`lib/ectype_ring__ss_100C_1v60.lib` and `lib/ectype_ring__ff_n40C_1v95.lib` (`EC_LIB_SS`,
`EC_LIB_FF` in the recipe), named after the kit's own of the same corner, beside which
they are read. ORFS times several corners through `CORNERS` and `<CORNER>_LIB_FILES`:

```
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk run RUN_SCRIPT=sta.tcl CORNERS="ss ff" \
  SS_LIB_FILES="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib <library>/lib/ectype_ring__ss_100C_1v60.lib" \
  FF_LIB_FILES="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib <library>/lib/ectype_ring__ff_n40C_1v95.lib"
```

with an `sta.tcl` that loads the result (`source $::env(SCRIPTS_DIR)/load.tcl`,
`load_design 6_final.odb 6_final.sdc`) and reports with `-corner ss` and `-corner ff`.
This was run once by hand on `ec_cells`'s result (both corners timed setup and hold at a
flip-flop's D pin); the whole flow with `CORNERS` set was not tried. Nor does the recipe
support another platform (sky130hs and the rest have other rows and rails), or run
DRC: the checks below do.

**LVS the user can run.** The flow's own `make lvs` fails on sky130hd as installed. After
`make finish`, with the same `DESIGN_CONFIG`:

```
make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk ec-lvs
```

extracts `6_final.gds` with Magic, writes a flat power-pin netlist from `6_final.def`
with openroad (`write_verilog` of a hierarchical `6_final.odb`, as gcd's
`OPENROAD_HIERARCHICAL = 1` makes it, does not match even without our cells), and
compares them with netgen and the kit's setup, the kit's `sky130_fd_sc_hd.spice` and
our cells' reference SPICE on the reference side. It prints netgen's verdict and exits
1 on a mismatch or a property error (`orfs/lvs.py`; work files in the run's
`objects/.../ec_lvs`).

**The recipe's checks**, `make ... ec-check` (`orfs/check.py`; `EC_DECKS=1` adds the
decks), each of which fails on a missing or unreadable report, log, DEF or GDS:
router violations 0 (`5_route_drc.rpt` and the last count of `5_2_route.log`);
`check_power_grid` passes on every supply net of `6_final.odb`; every double-height
instance sits on an `ec_dbl` row with the ground net's met1 rail under its bottom and
top edges and the power net's under its middle (`6_final.def`); every register data
pin has a finite setup and hold slack (`orfs/final_check.tcl`, with `6_final.spef`);
`ec-lvs` matches; with the decks, `sky130A.lydrc` (front-end rules on),
`sky130A_mr.drc` (feol, beol, offgrid) and Magic's `drc(full)` report 0 on `6_final.gds`
(its pins copied to the drawing datatype, as for the block). It writes
`ec_check.json` and `ec_check.txt` in the run's reports folder and prints the design's
figures: flip-flops by cell, logic and core area, utilization, worst setup slack and
TNS, timed register data pins, power.

**Proof, in CI** (`tests/test_orfs.py`; each flow in its own work folder under
`build/orfs/`, NUM_CORES from the cores the process may use, ORFS's files used in place):
- `orfs/designs/ec_cells`: every cell of the library (a shift register drawn of two
  `ec_dff_c2mos_1` and two `ec_dff_ppc603_1`, two more register bits that synthesis
  maps to `ec_dff_c2mos_1` (Yosys's choice between the two of equal area), `ec_c2_1`,
  `ec_c2a_1`, `ec_mutex_1`) with kit `inv_1` and one clock, through `$FLOW_HOME/Makefile`
  to `6_final.gds`, then `ec-check` with the decks: all pass;
- ORFS's own gcd, its `config.mk` copied into the work folder with the include line
  added: `ec-check` passes, and its register data pins timed equal those of the
  as-shipped run (`reports/orfs_gcd.json`);
- the planted fault: `ec_cells` through a copy of the recipe without its PDN hooks
  (`tests/patches/orfs_recipe_no_pdn_hooks.patch`) must fail LVS and the rail check;
- the design's own PDN hooks still run, in order; `EC_FLIPFLOPS = 0` keeps the library's
  flip-flops out of synthesis; a missing GDS stops make with one line; LVS fails with one
  device of a cell's reference 1.05 x the W tolerance past it and passes at 0.95 x; the
  readers fail on missing or garbled input, and each term of the verdict fails alone.

`make orfs-gcd` runs gcd as shipped and with the recipe (the decks too) and writes
`reports/orfs_gcd.md`, side by side: flip-flops by cell, logic and core area,
utilization, WNS and TNS at gcd's own 1.1 ns clock (which the kit-only run already
misses), timed register data pins, power and wall time. Magic's `drc(full)` finds 2
errors (licon.8a) in the as-shipped gcd, inside a kit `buf_16` where ORFS placed it (the
cell alone has none but its lone-cell tap rules; both KLayout decks find 0); the run
with the library has the same 2, and the report holds it to that count.

**Measured times.** `make orfs-gcd` at commit c5bf647, on 6 cores (`taskset -c 2-7`)
shared with a CI run on the other two: gcd as shipped 427 s and with the recipe 405 s
from Verilog to `6_final.gds`; the recipe's checks with the decks on gcd about 12
minutes, 11.5 of them the run-time copy of `sky130A.lydrc` (front-end rules on, one
thread), LVS, Magic's DRC and `sky130A_mr.drc` under 20 s each. `make orfs` at commit
2272e18 on 2 cores (`taskset -c 6,7`): ec_cells 92 s from Verilog to `6_final.gds`.
`make bench` prints each flow's and each check's wall time; it was not run in full in
this session.

## Sign-off of a cell (`signoff/cell.py`)

1. compile the stick diagram to `.mag`, its pins checked against the description and its width against its floor (below; same input, same bytes; a bad file gets `FILE:LINE: message` and no output);
2. Magic `drc(full)`, zero errors, on the cell between kit tap cells (one in each row it spans) and on an abutment array (itself, a mirrored copy, kit `inv_1` and `fill_1`, two rows with the second flipped to share VPWR; for a double-height cell, kit cells in both of its rows and a second double row on top sharing VGND);
3. extraction: GDS (with the kit's full-width implant bands added), an LVS netlist and a netlist with parasitic capacitances;
4. both of the kit's KLayout decks, zero items each, on the GDS of both arrangements. `sky130A.lydrc`: The installed deck ships with its front-end rules off (`FEOL = false`); we run a run-time copy with them on, which is stricter. The kit's second deck, `sky130A_mr.drc` (`python3 -m signoff.klayout_drc GDS OUT --deck mr`: run as installed with `feol`, `beol`, `offgrid` on; it adds rules such as implant notches and counts only the drawing datatype of each metal), also gives zero items on both: both decks are sign-off, for every cell and for the block (`drc_mr`);
5. both `.subckt` lines, the schematic's and the extracted, list the cell's one port order, the kit's convention (inputs in the description's order, then VGND VNB VPB VPWR, then outputs, as the kit's SPICE lists dfxtp_1: `CLK D VGND VNB VPB VPWR Q`; `common/description.py` `port_order`): a user's netlist instantiates the cell by position, and netgen matches top-level pins by name, so this check is what catches two ports swapped on the line; netgen LVS against the Hdl21 schematic: `Circuits match uniquely` and no property errors (the kit's setup allows 1 % on W and L: `tests/test_lvs.py` damages one device of each cell's reference netlist to 1.05 x that past, which must fail, and 0.95 x, which must pass). LVS cannot tell one swap apart from the drawn cell: in `ec_mutex_1`, R1 with R2 together with G1 with G2 (its two halves map onto each other, and request 1 is still granted on the pin labelled G1). Every other swap of two signal nets inside the extraction of any cell fails (tested);
6. the Verilog model agrees with the description on the stimulus; ngspice on the extracted netlist at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), one session per corner, inputs through kit inverters: every input change from every stable state of the description matches its next state (an arbiter's race left out), and DC hold checks at each holding vector from both output levels (an arbiter's held grant reached by a transient, since a `.nodeset` on the grants does not select its latch). A flip-flop takes a stated D sequence (17 rising edges: 0->1, 1->0 and repeats) and a static-hold test: the clock stopped low and stopped high, Q at 0 and at 1, D toggling for 200 ns, Q within 10% of its rail throughout and still at the end of a run on to DC;
7. an arbiter only (sign-off stage `skew`, `signoff/mutex_sweep.py`): the request-skew sweep on the extracted netlist at tt and ss, one ngspice session per corner, each request through a kit `inv_1`, each grant loaded by one: 51 skews of R2 after R1 from -100 to +100 ps (0, +-0.1, +-0.25, +-0.5, +-1 ps and on out), then 24 bisections of the skew where the winner changes (the latch's balance, where it stays metastable longest). At every point: the smaller grant stays under 0.1 x VDD at every time point (both grants are never up), exactly one grant is up at the end, and it settles (its last rise through 90 % of VDD) within 4 ns at tt and 15 ns at ss of the first request. JSON and a plot (`build/<cell>/skew/`). The mission's planted fault, the filter removed (plain inverters as the output stages, an edit of a copy of the stick diagram), must fail it at both corners (`tests/test_mutex.py`);
8. LEF from Magic, each pin checked against its layout shape, on the site of the cell's height, equal to the committed one;
9. Liberty characterized on the extracted netlist at tt (1.80 V, 25 C), ss (1.60 V, 100 C) and ff (1.95 V, -40 C), the corners at once, into a library of the cell alone under `build/<cell>/` and its data (JSON): only the arcs and edges the description allows (an input edge that moves the output alone; where several side states do, the slower is kept), NLDM delay and transition tables, internal_power (each input pin's own energy per edge, and per arc the energy of the event less C VDD^2 for each output it raises and the related pin's own energy, shared equally among the outputs the event moves: an arbiter's hand-over moves two), leakage per state with `when` and the cell's mean, rise and fall pin capacitance, max_capacitance where the transition tables at the largest input slew reach max_transition, a statetable for a cell that holds, an `ff` group and rising-edge CLK->Q tables for a flip-flop, and its setup_rising and hold_rising tables by the harness's method (below). In check mode the cell's group of each committed library file must be within 1% (or 0.5 ps for delay, transition and constraint tables) of the fresh one, compared group by group by the parser (`views/lib_compare.py`). OpenSTA reads each fresh file beside the kit's Liberty of the same corner; for a flip-flop it times a reg-to-reg pair with zero logic between: hold met, and the library setup and hold times equal to the tables interpolated at the reported slews;
10. an independent bench (`signoff/crosscheck.py`) re-measures every entry type of the fresh file at each corner, sharing no measurement code with the characterizer, at a fixed list of points the same on every cell (`signoff/points.py`): on each axis of a table its first index value, its last within the pin's limit (an input's max_transition, an output's max_capacitance) and its middle one; a delay, transition or output energy table at its four corners and its middle, an input's own energy (1-D, over its transition) at its two ends and its middle, a setup or hold table (CLK x D transition) at its four corners and its middle, a min_pulse_width table at its three CLK transitions; a pin capacitance or a state's leakage is its own point. Every point is a table entry; an entry off the list is held by step 9's comparison of the committed and regenerated files (`tests/test_crosscheck.py` doubles one and shows that comparison failing on it). Each input is an ideal linear ramp of the point's transition (the condition the file's header states), each output a capacitor of the point's load; the outputs' events are made by one walk of the input vectors per point (a state reached once serves every event from it), an input's own events from a DC start, its state reached by an input sequence; waveforms written by ngspice and crossings, slews and integrals computed in numpy at the file's own thresholds, each figure against the table at the measured pin slew; the steps held by ngspice's truncation-error control (fine where edges are), the kit's model section loaded by its own includes (`signoff/spicebench.py` `models`: the same models, 0.15 s a session against 3.5 s for the `.lib` line). It checks cell_rise, cell_fall, rise_transition and fall_transition of every arc (the input edge from the file's timing_sense; the worst start state), rise and fall capacitance of every pin, leakage of every `when` state and the cell's mean, the internal_power of every input pin and every arc, each within max(rel x |table|, abs): delay 12 % or 5 ps, transition 6 % or 3 ps, capacitance 5 % or 0.05 fF, leakage 15 % or 0.0005 nW, energy 25 % or 0.1 fJ (above the largest difference found at tt, ss and ff on the five cells at every point, and under half the error of a table scaled by 0.5 or 2). Setup, hold and CLK->Q of a flip-flop come from a bench of their own (`signoff/ff_check.py`: fixed offsets, no sweep, its own deck and trig/targ measures), at every point of the setup and hold tables, for D rising and falling: D's edge at setup + 5 ps must be captured with Clk-to-Q within 10 % of its stable value, at setup - 20 ps it must fail or push out past 10 %, the same for hold with D's trailing edge; CLK->Q cell_rise and cell_fall at their middle point within 5 % or 2 ps. An entry the description implies (each arc's timing and power tables, each pin's capacitance and power, each output's max_capacitance, a leakage per stable state, a flip-flop's setup and hold) that the file lacks is a failing row by name, and a check with no rows fails. The stage leaves its rows in `build/<cell>/crosscheck_<corner>/rows.json`, which the tests read instead of running the benches again. Planted faults that must fail (`tests/test_crosscheck.py`), each on the smallest run that sees it (its corner, its part, the tables' middle point) beside the same run on the undamaged file: a delay table scaled by 0.5 and by 2, cell_rise and cell_fall swapped, timing_sense flipped, a power table doubled, a pin capacitance halved, a leakage doubled, the ss cell group in the tt file, setup and hold swapped (in the tt file), one arc's cell_fall doubled in the ss file, one state's leakage doubled in the ff file, and tables stripped from a cell group;
11. the area report, `reports/area.md`: each cell's sites, floor, area, and ratios to dfxtp_1 and to its nearest kit cell (in check mode it must equal a fresh one).

## The Liberty files (`lib/`)

One file per corner holds every cell, named as the kit names its own:
`lib/ectype_ring__tt_025C_1v80.lib`, `lib/ectype_ring__ss_100C_1v60.lib`,
`lib/ectype_ring__ff_n40C_1v95.lib`, each characterized with the kit's model
section of that corner at its supply and temperature. `make library` signs off
every cell (leaving its characterization data under `build/<cell>/`), writes the
three files from that data (`python -m views.library`), and checks each with
`python -m signoff.library_check FILE`: the file holds exactly the library's
cells; every output's max_capacitance and max_transition agree (each transition
table, at the largest input transition and at max_capacitance, within
max_transition); and OpenSTA reads it beside the kit's Liberty of the same
corner, links a netlist with one instance of every cell, times every arc of the
file (each combinational and clock-to-output arc, a flip-flop's setup and hold)
without a warning, and reports internal, switching and leakage power above zero.
A flip-flop's description may state the largest clock transition it is characterized
and used at (`max_clock_transition` in its `[ff]` table, ns: ec_dff_ppc603_1's 0.5, its
one local clock inverter leaving it transparent around a slower edge): its clock pin's
max_transition is that value and its setup, hold and min_pulse_width tables run over CLK
transitions 0.01 ns, half of it and it (`signoff/crosscheck.py` checks both).
Every check reads Liberty through one parser, liberty-parser (`views/libread.py`).
The header comment of each file states what its tables mean: thresholds, the
internal-power convention and, for flip-flops, the setup and hold rules.

## The floor of a cell (`stick/floor.py`)

`python -m stick.floor cells/ec_dff_c2mos_1/ec_dff_c2mos_1.stick` prints, for each
device row as drawn, its order of diffusion contacts (C) and gates (G) along each
strip and the least width the kit's rules allow for it; the cell's floor is its
widest row, rounded up to whole sites. Steps, centre to centre: contact to gate
0.21 um (half licon.1, licon.11a, half poly.1a), stacked gates 0.36 (poly.1a +
poly.2), contact to contact 0.34 (licon.1 + licon.2); an end contact 0.26 from the
cell edge (half licon.1, licon.5, half difftap.3), an end gate 0.46 (half poly.1a,
poly.7, half difftap.3). The rule values sit in one table, tested against the kit's
deck. Poly contacts, li1 and met1 routing, pins and the alignment of gates between
rows are not counted, so the floor is a lower bound: the compiler refuses a cell
narrower than it, and a cell a site or more above it is a row of `UNMET.md`.
`reports/area.md` gives every cell's floor beside its sites.

## What is not done yet (`UNMET.md`)

`UNMET.md`, which CI prints, is the one list of what the library does not do yet,
in two tables: figures not met, and every cell, block, structure, view, proof,
planted fault and CI check that the mission names and CI does not check yet, each
with the mission's own words. `python -m views.unmet` (in the tests) keeps it
honest: a cell of `cells/planned.txt` has a "not built" row exactly when it has no
folder, every folder of `cells/` is signed off in CI, each quote is the mission's,
and each cell a site or more above its floor has its area row. Nothing else is
skipped.

## What a check refuses

A check that cannot run fails: a missing tool, file or report section, an empty or
truncated waveform, a measure line that does not parse, a stale report from an
earlier run (every stage deletes the files it reads before its tool runs) or a
table the description implies is a failure that names what is missing, never a
pass or a zero. Every gate (a figure against a limit, or a verdict read from a
tool's report) has tests that take away or garble its input, and cases just
inside and just past its limit on each side and of each kind; a check over
corners, pins, arcs or rows has a case where one item fails and the rest pass
(Liberty faults in the ss and in the ff file, a waveform at ss alone past a level limit, one
arc in `library_check`, one block row without a tap). Each minimum or maximum
that reaches a verdict, a report or Liberty is tried on unequal inputs in both
orders. A planted fault is an edit of a copy made by a test: the helpers in
`tests/` (`libfaults.py`, `simfaults.py`, `conftest.py`) and the patches in
`tests/patches/` say in their first line that they are a deliberate test bug and
what they break; no option of the product exists to plant one.

## How long CI takes

`make test` runs in the mission's order, in one pytest session: the central cells (the
Release 1 cells of `cells/planned.txt`, and the tests that name no cell), then the
Release 1 block, then the sequential cells' Liberty arcs, then the further cells
(`tests/stages.txt` says which test goes where; `tests/ci_order.py` sorts the tests and,
after a stage in which a test failed, stops the session with a line naming the stage and
its failed tests, so the later stages do not run; `pytest --collect-only --stages` lists
each test's stage).

The tests run one at a time; the heavy work runs beside them, each piece a process of its
own (`tests/background.py`), so that both cores stay busy:
- each cell's sign-off, once a run (`python -m signoff.cell CELL`): the central cells'
  start when the whole suite's collection ends, the further cells' as soon as a job slot
  stands idle, or at once when a test asks for one (`tests/conftest.py`, `signoff_of`).
  A sign-off writes `build/CELL/stage_times.txt` a line more after each stage it passed
  (its wall and CPU seconds: its process and its tools);
- each module fixture declared `@background.fixture(needs=[(CELL, STAGE), ...])`: the
  Release 1 block (`conftest.release1_run`), the race runs, the flip-flop harness on
  dfxtp_1 (it reads no sign-off: it starts with the session) and on each flip-flop, the
  handshake harness, and the ORFS flows of `tests/test_orfs.py`. Each starts once the
  sign-off stages it reads are done (an extraction: `extract`; every cell's GDS and
  reference SPICE for a flow: `lvs`) and a slot has stood idle for two looks of the
  scheduler, in the order they are declared; a test that asks for one starts it at once.
  Its function runs in a process of its own with a folder of its own; its return value
  is the fixture's. A job whose sign-off ended before the stage it reads does not
  start, and the test that asks for it fails with the sign-off's log.
A test waits only for what it reads. Planted faults run on copies, each on the smallest
run that sees it (a corner, a part, a point of a sweep) beside the same run on the
undamaged cell, and no test characterizes or re-checks a cell again: tests read the
sign-off's own results (its sim tables, its cross stage's rows, its skew sweep). The tools
of all those processes share the run's job slots (Environment, below).

A session of the whole suite leaves `build/ci_times.json`, a record that gates nothing:
its wall and CPU seconds and cores; each test's wall and CPU seconds of its own (the
session's less the background jobs reaped meanwhile) and its stage; each background
job's (read with `os.wait4` when it ends: its process and every process under it); each
cell's sign-off by stage; the Release 1 block's cost (its background job and the tests of
its stage). From it `python -m bench.projection` (which `make bench` prints last) prints
the 20 tests with the most CPU of their own, every background job, each kind's sign-off
CPU by stage, and projects CI on 2 cores for the mission's cell list (`cells/planned.txt`)
and its blocks (`blocks/planned.txt`): each planned cell at the measured sign-off CPU of
its kind, each block at its own measured cost or, not built yet, at the built blocks'
mean, the rest of the session held at today's, over the session's own use of its 2 cores
(CPU / (2 x wall)). The record must come from a whole, passing suite on 2 cores
(`taskset -c 0,1 make test`).

Measured at fcdff00 (reports/ci_time.md, which gives each run's tables): `CI=true
PYTEST_ADDOPTS=--durations=0 taskset -c 6,7 bash .ci/run` on a fresh clone with a copy
of `shared/` beside it and an empty HOME, nothing else running: green, 2480 tests passed,
pytest 51 min 18 s, 90.1 min of the session's CPU (use of the cores 0.88). On all 8
cores (`taskset -c 0-7`): 20 min 05 s, 103.8 min of CPU (use 0.65). The same day
2bfebde, run beside fcdff00, took 81 min 44 s against its 47 min 46 s in the issue that
measured it: the machine's CPU seconds for the same work differ that much from day to
day, so compare runs of one day only. The projection from
the 2-core record: 116.0 minutes for the mission's 13 cells and 6 blocks, past the
project's goal of 45; the project's goals of 30 minutes on 2 cores and 15 on all cores
are rows of `UNMET.md` with their figures. Earlier runs, each on its own day: 52 min 10 s
at 0a4b532, 38 min 41 s at 593c900 (fewer tests), 54 min 37 s at 2b2b1f3.

## The flip-flop harness (`harness/run.py`)

The method of Stojanovic & Oklobdzija (1999), for any rising-edge D flip-flop
netlist (pins CLK, D, Q, or `--pins`):

- bench (their Fig. 12): ideal PWL sources with 50 ps ramps drive CLK and D
  through a kit `inv_1` shaper and a kit `inv_1` driver on its own supply, with
  an unloaded replica of each driver in the same transient; Q drives a kit
  `inv_1` input plus 2 fF (`--clk-driver`, `--d-driver`, `--q-load-cell`,
  `--q-load-ff`);
- timing: for D rising and falling, the D-to-Clk offset is swept (15 coarse
  points, 5 bisecting the failure edge, 4 bisecting the 10 % Clk-to-Q push-out
  edge, 10 golden-section points for the minimum); each point is stable,
  metastable or failure. Delay = the minimum D-to-Q, optimum setup = the offset
  there. Hold is swept the same way on the trailing data edge. For Liberty, the
  setup is the optimum setup but no earlier than the 10 % push-out edge (STA adds
  the stable Clk-to-Q after the clock, so Q must not be pushed out past 10 %
  there), and the hold is the 10 % push-out edge of the hold sweep, the end of the
  paper's hold zone (the minimum of hold + Clk-to-Q lies 7 to 30 ps later on
  ec_dff_c2mos_1, where Q is stable with margin; it is reported, not used);
- power: internal (DUT supply less the energy charging Q's load), local clock
  and local data (driver loaded minus its unloaded replica), for the
  alternating, all-ones, all-zeros and pseudorandom 16-cycle patterns at
  250 MHz, and PDP = delay x total power;
- one ngspice session per netlist and corner (tt 1.80 V 25 C, ss 1.60 V
  100 C), fed point by point over its pipe, two at a time, each in its own folder.

A kit cell is measured on the harness's own Magic extraction of the kit GDS
(with parasitic capacitances) and, for comparison, on its bare kit netlist; the
extraction is checked against the kit's Liberty (Clk-to-Q, setup order, CLK
internal energy, the sense of the patterns).

**Setup and hold tables** (`harness/constraints.py`): each point of a flip-flop's
3 x 3 setup_rising and hold_rising tables (CLK slew x D slew, 0.01, 0.5 and 1.5
ns, the kit's axes, apart from the delay tables' index) is a probe per D edge and a
sweep per kind and D edge on a Liberty bench: CLK and D are ideal ramps at the pins
with the table's 20-80 % slews (a Liberty table is indexed by the pin's transition,
not by a driver), Q into the harness's load, offsets between 50 % points. The
Liberty file's header comment states the rules. One ngspice session per corner.

The sweeps are the Liberty finder's (`harness/liberty_sweep.py`), which gives the
harness finder's two Liberty figures (the 10 % push-out edge, and the optimum setup
at or above it) from about a third of its transients: on the harness finder's own
grid and bisections it simulates a point only where the points already simulated do
not tell its region (capture and push-out are monotone in the offset); it closes in
on the push-out edge from the neighbouring table point's edge, interpolating the
push-out between the nearest points; it finds the least D-to-Q above the edge as the
vertex of a parabola through three points; and where a simulated point contradicts
monotonicity it falls back to the harness finder itself. Its module docstring gives
each part and its counts. `make finder-compare` (`harness/finder_compare.py`) runs
both finders on the signed-off flip-flop at the three corners and writes
`reports/constraint_finder.md`: every entry within 0.5 ps, or (a setup entry set by
the optimum) inside the flat bottom of D-to-Q, the offsets whose D-to-Q lies within
0.1 ps of the least on a scan around the harness finder's optimum. ngspice's D-to-Q
steps by about a picosecond between some neighbouring offsets (its time steps
against the D edge), so both finders' optima move within that bottom, and the range
is taken on the scan's running median.

**Restarts and what is computed once** (the Liberty stage; `reports/liberty_speed.md`
gives the CPU seconds of each part at each corner before and after, and how far every
entry type moved): the stable Clk-to-Q probe runs once per CLK slew and D edge (D settles
1.2 ns before the clock in it, so the row's first D slew serves every D slew); the
loading pulse and the quiet stretch after it are simulated once per row and D edge, D's
first edge of a hold sweep once per table point and D edge, and every swept transient
restarts from the saved node voltages of such a stretch (`harness/timing.py`,
"Restarts": the DUT's initial solution holds them, the sources shifted, LEAD u before the
point's own edge after SETTLE u of steady sources), each restart checked against its
reference STEP u later (every node within 1 mV, else the stage fails: a state of another
bench or on the wrong nodes never passes; `tests/test_restart.py` plants both); the
pulse-width sweeps restart from their wide run the same way; the characterizer's points
set their waves and loads with `alter` and rebuild the circuit only where the outputs'
start state changes; and the Liberty decks hold the model section's own lines (`common/kit.py`
`spice_section`) instead of a `.lib` line, which makes ngspice read every section's files
(0.2 s of CPU against 3.6 s to load the tt constraint deck: `ngspice -b` of that deck with
`quit`, one core, at 10ccdc0). Never fewer table points or bisections, a larger tolerance
or a larger time step. The setup entries set by the optimum lie in the flat bottom of
D-to-Q (reports/constraint_finder.md): any change of the simulated time steps moves them
within it, by up to a few ps.

**Our flip-flops beside dfxtp_1** (`harness/compare.py`, `reports/dff_compare.md`):
the harness on each flip-flop's signed-off extraction and on dfxtp_1's own
extraction, at tt and ss: area, minimum D-to-Q, optimum and Liberty setup, hold,
Clk-to-Q, the region boundaries, the three powers and PDP of each pattern, and the
plots under `build/harness/`. Its goal, PDP on the pseudorandom pattern at most
0.8 x dfxtp_1's, is a gate at each corner; a goal not met is a row of `UNMET.md`.

**Handshake cells** (`harness/handshake.py`, `reports/harness_handshake.md`;
`python -m harness.handshake CELL [--corners tt,ss] [--netlist F] [--report]`): the
flip-flop harness's bench, power split and four 16-cycle patterns on the two-input
handshake cells, each on its signed-off extraction, at tt and ss:
- the A-to-B offset (at the pins, 50 %) is swept through zero on 29 fixed points
  from -500 to +500 ps, for both inputs rising and both falling;
- at each point, the delay from the input that moves Y to Y. That input comes from
  the description: a C-element's later input, ec_c2a_1's A on the fall;
- the ends of the sweep must be settled within 1 %, and the cell's delay for PDP is
  the largest settled single-input delay;
- in the patterns a cycle's bit is the level both inputs take, A at T/4 and B 100 ps
  later, and Y is checked every cycle;
- gmin is 1e-15 S, so the still patterns give the Liberty leakage.

For the arbiter (ec_mutex_1), R2's request is swept after R1's on the same grid:
- the winner is the grant that ends high, and the delay runs from the earlier request;
- within +-2.5 ps at the pins (the grid's zero point) the description's race (X)
  applies, and only one grant at the end is asserted;
- the smaller grant stays under 0.1 x VDD at every point and in every pattern;
- a release sweep starts from G1 held;
- its cycle is a full 4-phase handshake of both requesters at 8 ns (4 ns is too
  short for the grant at ss), grants checked three times a cycle;
- its delay for PDP is the larger uncontested request-to-grant delay.

The report also cites the sign-off's request-skew sweep (`build/ec_mutex_1/skew/skew.json`,
which names its command and commit), the mission's proof for the arbiter. One ngspice
session per cell and corner, two at once.

## Race-through of back-to-back flip-flops (`harness/race.py`)

`make race` (`python -m harness.race CELL ... [--corners tt,ss,ff] [--netlist F]
[--report]`) runs a pair of one flip-flop with FF1's Q wired straight to FF2's D (zero
logic) on extracted netlists at tt, ss and ff: each stage's clock an ideal source
through two kit `clkbuf_1`, FF2's the same path with its source delayed by an extra
skew; FF1's D takes a stated sequence (both Q edges four times each). The pair passes
at a skew when FF2's Q after every judged edge is FF1's Q before it, never FF1's new
value. The margin is the largest extra skew to FF2 that still passes (a grid of 250 ps
steps from 0, then 5 bisections); a second bench of its own re-checks 20 ps either
side of it. The gate, in CI for every flip-flop of the library (`tests/test_race.py`):
the pair passes at skew 0 at every corner and the re-check agrees. `reports/race.md`
(made by `make race` at d1e6ca1): margins at tt, ss and ff of 218.8, 460.9 and
132.8 ps for `ec_dff_ppc603_1`, 335.9, 640.6 and 218.8 ps for `ec_dff_c2mos_1`, 328.1,
570.3 and 226.6 ps for the kit's `dfxtp_1` (its own extraction). The issue's planted
fault, `ec_dff_ppc603_1` with its local clock inverter's devices at L 0.60 um (4 x;
`tests/patches/ec_dff_ppc603_1_slow_clock_inverter.patch`, the copy's extraction
matched to the patched schematic), still passes at every corner (margins 164.1, 515.6
and 85.9 ps): a row of `UNMET.md`, and the test checks that the row is there while the
fault is not caught. The clock paths' kit buffers give sharp edges; the cell's slower
clock transitions are bounded by its Liberty (`max_clock_transition`, above).

## min_pulse_width

Every flip-flop's clock pin carries a `min_pulse_width` timing group, in the form of the
kit's `dfxtp_1` (`rise_constraint` the least high pulse, `fall_constraint` the least low
pulse, over the CLK transition), from `harness/pulse_width.py` on the extracted netlist
at each corner: the least pulse after (high) or before (low) the capturing edge at which
Q still takes D with Clk-to-Q within 10 % of its stable value, the worse of Q rising and
falling, on a fixed grid refined by 6 bisections; a pulse is never narrower than its own
ramp. OpenSTA reads it (`report_check_types -min_pulse_width`, in `signoff/sta_read.py`
and `signoff/library_check.py`), and `signoff/mpw_check.py`, a bench of its own run by
the sign-off's `cross` stage, captures at the written width + 5 ps and fails or pushes
out at - 20 ps, high and low, at every corner. At CLK transition 0.01 ns (high / low,
ps): `ec_dff_c2mos_1` tt 156.9 / 351.4, ss 312.9 / 660.2, ff 100.2 / 227.8;
`ec_dff_ppc603_1` tt 120.9 / 244.0, ss 276.7 / 409.6, ff 72.9 / 171.3.

## Environment

- `PDK_ROOT` (default `/opt/pdk`) and `PDK` (must be `sky130A`). A missing or
  unknown kit stops every stage with `nokit: ...` and exit code 3.
- `EC_BUILD` moves the build folder (default `build/`).
- ngspice runs with one thread and fixed stimuli. Every tool run (ngspice, Magic,
  KLayout, netgen, OpenSTA, through `common/run.py`) and every ngspice session of the
  harness holds one of the run's job slots (`common/jobs.py`), one per core of the
  process's CPU set, shared by every process of the run: cells signed off side by side,
  a cell's three Liberty corners and the harness's sessions wait for a free slot, so
  never more tools run at once than cores. Runs pinned to other cores (`taskset`) have
  slots of their own. A tool run in a slot gets `EC_JOB_SLOT` in its environment: one
  of our own tools that it starts in turn (the recipe's checks inside an ORFS `make`)
  runs in its parent's slot instead of waiting for another, one at a time.
