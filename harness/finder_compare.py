"""The Liberty finder (harness/liberty_sweep.py) against the harness's own finder
(sweep.find, 36 points a sweep, the Liberty tables' finder before it) on one flip-flop,
at every corner on the same Liberty bench; writes reports/constraint_finder.md.

    python -m harness.finder_compare [CELL] [--netlist PEX] [--corners tt,ss,ff]

CELL defaults to the library's first flip-flop, PEX to its signed-off extraction. For
each table entry: both values, their difference and a verdict. An entry agrees when the
two lie within TOL_PS; a setup entry that the least D-to-Q above the push-out edge sets
(the optimum) may instead lie in the flat bottom of D-to-Q: the range of offsets, on a
scan of SCAN_STEP around the harness finder's optimum, whose D-to-Q is within FLAT_PS of
the least, both taken on the scan's running median over MEDIAN points (ngspice's
D-to-Q steps by about a picosecond between some neighbouring offsets). Any other entry
is 'apart', and the run exits 1. Per corner, the transients of both finders (the scans
not counted); the corners at once, a thread each, whose two sessions run in turn (CPU
seconds are not compared here: the sessions share the machine; make bench prints the
Liberty finder's).
"""
import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.files import write_atomic
from common.paths import REPO, REPORTS, cell_build
from signoff import spicebench as sb
from views.liberty import ff_pins
from . import bench, constraints, netlists, timing
from .session import Session
from .sweep import liberty_hold, liberty_setup

TOL_PS = 0.5        # entries this close agree (the limit)
FLAT_PS = 0.1       # D-to-Q this close to the least is the flat bottom
SCAN_HALF = 0.006   # ns each side of the harness finder's optimum
SCAN_STEP = 0.0002  # ns
MEDIAN = 5          # points of the running median the flat range is taken on
KINDS, EDGES = timing.KINDS, timing.EDGES


def verdict(old, new, flat=None):
    """'agree' (within TOL_PS), 'flat' (new inside the flat range [lo, hi], ns) or
    'apart'. Values in ns."""
    if abs(new - old) <= TOL_PS * 1e-3:
        return "agree"
    if flat is not None and flat[0] <= new <= flat[1]:
        return "flat"
    return "apart"


def flat_range(points, least):
    """[lo, hi] (ns) of the contiguous run of scan points around the least whose D-to-Q
    is within FLAT_PS of least (the least D-to-Q measured); points: [(offset, D-to-Q)]
    sorted by offset."""
    k = min(range(len(points)), key=lambda i: points[i][1])
    ok = lambda i: points[i][1] <= least + FLAT_PS * 1e-3
    if not ok(k):
        return None
    lo = hi = k
    while lo > 0 and ok(lo - 1):
        lo -= 1
    while hi < len(points) - 1 and ok(hi + 1):
        hi += 1
    return [points[lo][0], points[hi][0]]


def harness_tables(netlist, cell, corner, folder, pins, new):
    """sweep.find's tables on the Liberty bench (as harness/constraints.py made them
    before the Liberty finder) and its transients; then, for each
    setup entry of new (a characterize() result) past TOL_PS from sweep.find's, a scan of
    D-to-Q around sweep.find's optimum."""
    spec = bench.Spec(pins=pins)
    vdd = sb.CORNERS[corner][1]
    kitcells = netlists.write_kit_subckts([spec.q_load_cell], Path(folder) / "kitcells.spice")
    slews = constraints.SLEWS
    out = {k: {e: [[None] * 3 for _ in slews] for e in EDGES} for k in KINDS}
    scans, todo = {}, []
    with Session(folder, constraints.deck(netlist, cell, kitcells, corner, spec),
                 name="harness_finder") as s:
        for i, sc in enumerate(slews):
            for j, sd in enumerate(slews):
                tl, _, _, sweeps = timing.sweep_all(s, vdd, constraints.COUNTS,
                                                    bench.full_ramp(sc), bench.full_ramp(sd))
                for kind in KINDS:
                    for edge in EDGES:
                        sw = sweeps[kind][edge]
                        v = liberty_setup(sw) if kind == "setup" else liberty_hold(sw)
                        out[kind][edge][i][j] = v
                        if kind == "setup" and abs(new[kind][edge][i][j] - v) > TOL_PS * 1e-3:
                            todo.append(((edge, i, j), tl, sw))
        transients = s.transients
        for key, tl, sw in todo:
            scans[key] = scan(s, vdd, tl, key[0], sw)
    return out, scans, transients


def scan(s, vdd, tl, edge, sw):
    """[(offset, D-to-Q)] of setup points SCAN_STEP apart within SCAN_HALF of sweep.find's
    optimum."""
    x0 = sw["opt_x"]
    n = round(SCAN_HALF / SCAN_STEP)
    pts = []
    for k in range(-n, n + 1):
        p = timing.point(s, vdd, tl, "setup", edge, x0 + k * SCAN_STEP)[0]
        if p.captured:
            pts.append((p.offset, p.metric))
    return sorted(pts)


def smoothed(points, width=MEDIAN):
    """[(offset, running median of D-to-Q over width points)]: ngspice's D-to-Q has
    isolated steps of about a picosecond between neighbouring offsets (its time steps
    against the D edge), which a least single point would take for the bottom."""
    h = width // 2
    out = []
    for k in range(h, len(points) - h):
        window = sorted(m for _, m in points[k - h:k + h + 1])
        out.append((points[k][0], window[h]))
    return out


def corner_run(netlist, cell, corner, pins, work):
    folder = Path(work) / corner
    t0 = time.monotonic()
    new = constraints.characterize(netlist, cell, corner, folder / "liberty_finder", pins=pins)
    old, scans, n_old = harness_tables(netlist, cell, corner, folder / "harness_finder", pins, new)
    r = {"new": new, "old": old, "scans": scans, "n_old": n_old,
         "seconds": time.monotonic() - t0}
    r["rows"] = rows(r)
    return r


def rows(r):
    """[(kind, edge, clk slew, d slew, old, new, verdict, flat range)] of one corner."""
    out = []
    for kind in KINDS:
        for edge in EDGES:
            for i, sc in enumerate(constraints.SLEWS):
                for j, sd in enumerate(constraints.SLEWS):
                    o, n = r["old"][kind][edge][i][j], r["new"][kind][edge][i][j]
                    flat = None
                    if kind == "setup" and (edge, i, j) in r["scans"]:
                        pts = smoothed(r["scans"][(edge, i, j)])
                        flat = flat_range(pts, min(m for _, m in pts)) if pts else None
                    out.append((kind, edge, sc, sd, o, n, verdict(o, n, flat), flat))
    return out


def report(cell, results, command, commit):
    L = [f"# Liberty finder against the harness's finder: {cell}", "",
         f"Made by `{command}` at commit {commit}: both finders on the signed-off extraction, "
         "on the Liberty bench of harness/constraints.py (harness/finder_compare.py says how).",
         f"An entry agrees within {TOL_PS} ps; a setup entry set by the optimum may instead lie "
         f"in the flat bottom of D-to-Q (offsets whose D-to-Q is within {FLAT_PS} ps of the "
         f"least, scanned every {SCAN_STEP * 1e3:g} ps within {SCAN_HALF * 1e3:g} ps of the "
         f"harness finder's optimum, both on the scan's running median over {MEDIAN} points: "
         "ngspice's D-to-Q steps by about a picosecond between some neighbouring offsets).", "",
         "| corner | harness finder transients | Liberty finder transients | "
         "largest difference, agreeing entries (ps) | flat | apart |",
         "|---|---|---|---|---|---|"]
    for c, r in results.items():
        rs = r["rows"]
        agree = [abs(n - o) * 1e3 for _, _, _, _, o, n, v, _ in rs if v == "agree"]
        L.append(f"| {c} | {r['n_old']} | {r['new']['transients']} | {max(agree):.3f} | "
                 f"{sum(v == 'flat' for *_, v, _ in rs)} | {sum(v == 'apart' for *_, v, _ in rs)} |")
    L += ["", "Entries outside the agreement (none 'apart' is the finder's test; ps):", "",
          "| corner | kind | D edge | CLK slew | D slew | harness | Liberty | difference | "
          "verdict | flat range |", "|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in results.items():
        for kind, edge, sc, sd, o, n, v, flat in r["rows"]:
            if v != "agree":
                fr = f"{flat[0] * 1e3:.2f} .. {flat[1] * 1e3:.2f}" if flat else "none"
                L.append(f"| {c} | {kind} | {edge} | {sc} | {sd} | {o * 1e3:.3f} | {n * 1e3:.3f} | "
                         f"{(n - o) * 1e3:+.3f} | {v} | {fr} |")
    return "\n".join(L) + "\n"


@main_guard
def main(argv=None):
    flops = [c for c in description.library() if description.of_cell(c).kind == "flip-flop"]
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", nargs="?", default=flops[0] if flops else None)
    ap.add_argument("--netlist")
    ap.add_argument("--corners", default="tt,ss,ff")
    a = ap.parse_args(argv)
    kit.kit_root()
    if a.cell is None:
        print("finder_compare: no flip-flop in the library", file=sys.stderr)
        return 2
    netlist = Path(a.netlist or cell_build(a.cell) / f"{a.cell}.pex.spice")
    if not netlist.exists():
        print(f"finder_compare: no netlist {netlist} (sign the cell off first)", file=sys.stderr)
        return 2
    pins = ff_pins(description.of_cell(a.cell))
    corners = a.corners.split(",")
    # the commit whose code runs: read before the run, which a later commit does not change
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=REPO,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    work = cell_build(a.cell) / "finder_compare"
    with ThreadPoolExecutor(max_workers=len(corners)) as ex:
        results = dict(zip(corners, ex.map(lambda c: corner_run(netlist, a.cell, c, pins, work),
                                           corners)))
    command = " ".join(["python -m harness.finder_compare"] + list(argv or sys.argv[1:]))
    text = report(a.cell, results, command, commit)
    write_atomic(REPORTS / "constraint_finder.md", text)
    (work / "results.json").write_text(json.dumps(
        {c: {k: v for k, v in r.items() if k != "scans"} for c, r in results.items()}, indent=1))
    print(text, end="")
    return 1 if any(row[6] == "apart" for r in results.values() for row in r["rows"]) else 0


if __name__ == "__main__":
    sys.exit(main())
