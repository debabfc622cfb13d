"""Wall time of each stage, for every cell of the library, the routed block, the
OpenROAD-flow-scripts flows (the test design ec_cells and ORFS's gcd, with the recipe and
as shipped, Verilog to 6_final.gds, and the recipe's checks), the flip-flop harness on the kit's dfxtp_1, the handshake harness on the handshake
cells and the setup and hold tables of our flip-flops at each corner. Prints,
asserts nothing.

    python -m bench.bench [OUTDIR]     (default build/bench)

The cells run in check mode (committed views are compared, not rewritten).
The harness runs its four sessions (two netlists x tt, ss) two at a time, so
each session's time is that of one ngspice process on one core.
"""
import json
import sys
import time
from pathlib import Path

from block import build as block
from common.kit import main_guard
from common.description import library
from common.paths import BUILD
from harness import bench as hbench
from harness import handshake
from harness import run as harness
from signoff.cell import Signoff
from orfs import run as orfs

HARNESS_CELL = "sky130_fd_sc_hd__dfxtp_1"
HANDSHAKE_CELLS = ("ec_c2_1", "ec_c2a_1", "ec_mutex_1")    # as the Makefile's reports target


def orfs_flows(out: Path) -> dict:
    """Wall time of each ORFS flow (Verilog to 6_final.gds) and of the recipe's checks."""
    times = {}
    for design, shipped, decks in (("ec_cells", False, True), ("gcd", False, False),
                                   ("gcd", True, False)):
        name = design + (" as shipped" if shipped else " with the recipe")
        work = out / (design + ("_shipped" if shipped else ""))
        f = orfs.flow(design, work, shipped)
        times[f"{name}: flow"] = f["seconds"]
        if not shipped:
            t = time.monotonic()
            orfs.ec_check(design, work, f["config"], decks)
            times[f"{name}: ec-check{' with both decks' if decks else ''}"] = \
                time.monotonic() - t
    return times


@main_guard
def main(argv):
    out = Path(argv[0]) if argv else BUILD / "bench"
    cell_times = {}
    for cell in library():
        t0 = time.monotonic()
        cell_times[cell] = Signoff(cell).run() + [("total", time.monotonic() - t0)]
    t1 = time.monotonic()
    block.build(out / "block")
    t2 = time.monotonic()
    flows = orfs_flows(out / "orfs")
    t2_orfs = time.monotonic()
    results = harness.run_cell(HARNESS_CELL, ["tt", "ss"], hbench.Spec())
    t3 = time.monotonic()
    hs_results = {c: handshake.run_cell(c, ["tt", "ss"]) for c in HANDSHAKE_CELLS}
    print("\nstage                       seconds")
    for cell, times in cell_times.items():
        for name, t in times:
            print(f"{cell:<10} {name:<17}{t:8.2f}")
    for line in (out / "block" / "timings.txt").read_text().splitlines()[1:]:
        print(f"{'block':<10} {line}")
    print(f"{'block':<10} {'(with python)':<17}{t2 - t1:8.2f}")
    print(f"\nOpenROAD-flow-scripts, NUM_CORES={orfs.cores()}:")
    for name, t in flows.items():
        print(f"  {name:<48}{t:8.1f}")
    print(f"\nharness {HARNESS_CELL}, one session per netlist and corner:")
    print(f"  {'netlist':<10}{'corner':<7}{'seconds':>8}{'model load':>11}{'transients':>11}"
          f"{'s/transient':>12}")
    for r in results:
        per = (r["seconds"] - r["model_load_seconds"]) / r["transients"]
        print(f"  {r['variant']:<10}{r['corner']:<7}{r['seconds']:8.1f}"
              f"{r['model_load_seconds']:11.1f}{r['transients']:11d}{per:12.3f}")
    print(f"  {'all, two at a time (with extraction and plots)':<47}{t3 - t2_orfs:8.1f}")
    print("\nhandshake harness, one session per cell and corner (two at a time):")
    print(f"  {'cell':<12}{'corner':<7}{'seconds':>8}{'model load':>11}{'transients':>11}"
          f"{'s/transient':>12}")
    for c, rs in hs_results.items():
        for r in rs:
            per = (r["seconds"] - r["model_load_seconds"]) / r["transients"]
            print(f"  {c:<12}{r['corner']:<7}{r['seconds']:8.1f}{r['model_load_seconds']:11.1f}"
                  f"{r['transients']:11d}{per:12.3f}")
    print("\nsetup and hold tables (harness/constraints.py), one session per corner, the corners at once:")
    for f in sorted(BUILD.glob("*/liberty_*/data.json")):
        c = json.loads(f.read_text()).get("constraints")
        if not c:
            continue
        print(f"  {c['cell']:<16}{c['corner']:<4}{c['seconds']:8.1f} s{c['transients']:7d} transients"
              f"{c['seconds'] / c['transients']:8.3f} s each")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
