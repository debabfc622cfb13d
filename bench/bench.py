"""Wall and CPU seconds of each stage, for every cell of the library; for each Liberty
corner the characterizer's points and a flip-flop's constraint transients by part
with their ngspice CPU seconds; the Release 1 block (block.signoff, by stage); the
OpenROAD-flow-scripts flows (the test design ec_cells and ORFS's gcd, with the recipe
and as shipped, Verilog to 6_final.gds, and the recipe's checks), the flip-flop harness on the kit's dfxtp_1 and
the handshake harness on the handshake cells; then the CI projection for the mission's
cells (bench/projection.py, from the last `make test` on 2 cores). Prints, asserts
nothing.

    python -m bench.bench [OUTDIR]     (default build/bench)

The cells are signed off side by side in check mode (committed views are compared, not
rewritten), their tools sharing the run's job slots: a stage's CPU seconds are its
process's and its tools', whatever else runs. The harness runs its four sessions (two
netlists x tt, ss) two at a time.
"""
import json
import sys
import time
from pathlib import Path

from block import signoff as block
from common.description import library
from common.kit import LIB_CORNERS, main_guard
from common.paths import BUILD, REPO, cell_build, liberty_data
from harness import bench as hbench
from harness import handshake
from harness import run as harness
from orfs import run as orfs
from signoff.cell import read_times, side_by_side
from . import projection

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


def print_liberty(cells):
    """Each Liberty corner's characterizer points and ngspice CPU seconds; for a
    flip-flop its constraint transients by part (harness/liberty_sweep.py) and theirs."""
    print("\nLiberty by corner (one process per corner, the corners at once):")
    print(f"  {'cell':<16}{'corner':<7}{'char points':>12}{'char CPU s':>11}"
          f"{'transients':>11}{'CPU s':>8}  by part")
    for cell in cells:
        for corner in LIB_CORNERS:
            d = json.loads(liberty_data(cell, corner).read_text())
            c = d.get("constraints") or {}
            parts = " ".join(f"{k} {v}" for k, v in c.get("parts", {}).items())
            print(f"  {cell:<16}{corner:<7}{d['char']['points']:12d}{d['char']['cpu_seconds']:11.1f}"
                  + (f"{c['transients']:11d}{c['cpu_seconds']:8.1f}  {parts}" if c else ""))


@main_guard
def main(argv):
    out = Path(argv[0]) if argv else BUILD / "bench"
    t0 = time.monotonic()
    failed = {c: why for c, why in side_by_side(library()).items() if why}
    t_cells = time.monotonic() - t0
    if failed:
        for c, why in failed.items():
            print(f"[{c}] FAIL:\n{why}", file=sys.stderr)
        return 1
    cell_times = {c: read_times(cell_build(c)) for c in library()}
    t1 = time.monotonic()
    blk = block.signoff(REPO / "blocks" / "release1", out / "release1")
    t2 = time.monotonic()
    flows = orfs_flows(out / "orfs")
    t2_orfs = time.monotonic()
    results = harness.run_cell(HARNESS_CELL, ["tt", "ss"], hbench.Spec())
    t3 = time.monotonic()
    hs_results = {c: handshake.run_cell(c, ["tt", "ss"]) for c in HANDSHAKE_CELLS}
    t4 = time.monotonic()
    print(f"\nsign-off, the cells side by side: {t_cells:.0f} s wall")
    print(f"{'cell':<16}{'stage':<10}{'wall s':>9}{'CPU s':>9}")
    for cell, times in cell_times.items():
        for name, wall, cpu in times:
            print(f"{cell:<16}{name:<10}{wall:9.1f}{cpu:9.1f}")
        print(f"{cell:<16}{'total':<10}{sum(t[1] for t in times):9.1f}{sum(t[2] for t in times):9.1f}")
    print_liberty(library())
    print(f"\nRelease 1 block, block.signoff ({'PASS' if blk['pass'] else 'FAIL'}):")
    print(f"  {'stage':<10}{'wall s':>9}{'CPU s':>9}")
    for name, t in blk["stage_seconds"].items():
        print(f"  {name:<10}{t['wall']:9.1f}{t['cpu']:9.1f}")
    print(f"  {'all':<10}{t2 - t1:9.1f}")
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
    print(f"  {'all, two at a time':<47}{t4 - t3:8.1f}")
    return projection.main([])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
