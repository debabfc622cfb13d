"""Re-simulate one Liberty arc point and compare it with the table.

    python3 -m signoff.arc_check LIB NETLIST CELL [--related A --kind cell_rise]

The point is the table's middle index (input transition index_1[mid],
load index_2[mid]), simulated on the same bench as views/liberty.py.
Pass when |sim - table| <= max(5% of table, 2 ps); exit 1 otherwise.
"""
import argparse
import sys
from pathlib import Path

from common import kit
from common.kit import main_guard
from common.paths import cell_build
from views import liberty

REL_TOL = 0.05
ABS_TOL_NS = 0.002


def check(lib, netlist, cell, related="A", kind="cell_rise", folder=None):
    """Return (ok, message, sim_ns, table_ns)."""
    i1, i2, vals = liberty.arc_table(Path(lib).read_text(), cell, related, kind)
    i, j = len(i1) // 2, len(i2) // 2
    slew, load, want = i1[i], i2[j], vals[i][j]
    edge = "rise" if kind in ("cell_rise", "rise_transition") else "fall"
    folder = folder or cell_build(cell) / "arc_check"
    dly, tr = liberty.simulate_point(netlist, cell, related, edge, slew, load, folder)
    got = dly if kind.startswith("cell_") else tr
    tol = max(REL_TOL * abs(want), ABS_TOL_NS)
    ok = abs(got - want) <= tol
    msg = (f"{cell} {related}->Y {kind} [{i}][{j}] (slew {slew} ns, load {load} pF): "
           f"table {want * 1e3:.2f} ps, simulated {got * 1e3:.2f} ps, "
           f"diff {(got - want) * 1e3:+.2f} ps, tolerance {tol * 1e3:.2f} ps")
    return ok, msg, got, want


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("--related", default="A")
    ap.add_argument("--kind", default="cell_rise", choices=liberty.KINDS)
    a = ap.parse_args(argv)
    kit.kit_root()
    ok, msg, _, _ = check(a.lib, a.netlist, a.cell, a.related, a.kind)
    print(msg)
    print("arc_check:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
