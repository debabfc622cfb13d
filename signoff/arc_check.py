"""Re-simulate each Liberty arc at its table's middle point and compare.

    python3 -m signoff.arc_check LIB NETLIST CELL [--related A] [--kind cell_rise] [--desc FILE]

For every arc that the cell's description gives (input -> output, each output
edge it causes) and each of its tables (cell_ and _transition), the point
index_1[mid], index_2[mid] is simulated on the bench of views/liberty.py, at the
corner the Liberty file names (its default_operating_conditions).
Pass when |sim - table| <= max(5% of table, 2 ps) for every table; exit 1 otherwise.
A table the description does not call for (an edge an input cannot cause) fails too.
"""
import argparse
import sys
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.paths import cell_build
from views import libread, liberty

REL_TOL = 0.05
ABS_TOL_NS = 0.002


def extra_tables(text, desc):
    """Tables in the Liberty file for edges the description says cannot happen."""
    cell = libread.cell(text, desc.name)
    out = []
    for arc in desc.arcs():
        blk = libread.timing(cell, arc.out, arc.pin)
        for kind in liberty.KINDS:
            edge = "rise" if "rise" in kind else "fall"
            if edge not in arc.edges and next(libread.groups(blk, kind), None):
                out.append(f"{arc.pin}->{arc.out} has a {kind} table, but {arc.pin} cannot "
                           f"make {arc.out} {edge} ({desc.path})")
    return out


def check(lib, netlist, desc, related=None, kind=None, folder=None):
    """Every table of every arc at its middle point, in one ngspice session.
    Return (ok, [messages])."""
    text = Path(lib).read_text()
    corner = libread.corner(text)
    folder = Path(folder or cell_build(desc.name) / f"arc_check_{corner}")
    msgs = extra_tables(text, desc)
    tables = []          # (arc, kind, mid index, slew, load, table value)
    for arc in desc.arcs():
        for k in liberty.KINDS:
            edge = "rise" if "rise" in k else "fall"
            if edge not in arc.edges or (related and arc.pin != related) or (kind and k != kind):
                continue
            i1, i2, vals = liberty.arc_table(text, desc.name, arc.pin, k, pin=arc.out)
            i, j = len(i1) // 2, len(i2) // 2
            tables.append((arc, k, edge, (i, j), i1[i], i2[j], vals[i][j]))
    sims = liberty.simulate_points(
        netlist, desc, sorted({(a.pin, a.out, e, s, c) for a, _, e, _, s, c, _ in tables}), folder,
        corner)
    ok = not msgs
    for arc, k, edge, (i, j), slew, load, want in tables:
        dly, tr = sims[(arc.pin, arc.out, edge, slew, load)]
        got = dly if k.startswith("cell_") else tr
        tol = max(REL_TOL * abs(want), ABS_TOL_NS)
        good = abs(got - want) <= tol
        ok &= good
        msgs.append(("" if good else "FAIL ") +
                    f"{desc.name} {corner} {arc.pin}->{arc.out} {k} [{i}][{j}] (slew {slew} ns, load {load} pF): "
                    f"table {want * 1e3:.2f} ps, simulated {got * 1e3:.2f} ps, "
                    f"diff {(got - want) * 1e3:+.2f} ps, tolerance {tol * 1e3:.2f} ps")
    return ok, msgs


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("--related", help="only this input's arcs")
    ap.add_argument("--kind", choices=liberty.KINDS, help="only this table")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    a = ap.parse_args(argv)
    kit.kit_root()
    desc = description.load_or_exit(a.cell, a.desc, "arc_check")
    ok, msgs = check(a.lib, a.netlist, desc, a.related, a.kind)
    print("\n".join(msgs))
    print("arc_check:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
