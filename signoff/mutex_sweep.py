"""The arbiter's request-skew sweep: never two grants at once, exactly one grant at the
end, and a grant that settles within a stated bound, at every skew of a fixed grid.

    python -m signoff.mutex_sweep NETLIST CELL OUTDIR [--corners tt,ss] [--desc FILE]

The mission's Release 1 proof: "The mutex never raises both grants over a
request-skew sweep through zero." The cell's description (kind arbiter) names its
requests and grants in order: the first request is R1, the second R2, and the grant
of each request is the output in the same place.

Bench (one ngspice session per corner, fed point by point over its pipe): each
request from an ideal source (a linear EDGE_PS ramp) through a kit
sky130_fd_sc_hd__inv_1 to the cell's pin; each grant loaded by a kit inv_1, as the
extracted simulation (signoff/sim_cell.py) loads it. R1's source moves at T_REQ_NS;
R2's at T_REQ_NS + skew, skew from GRID_PS (negative: R2 first), then REFINE
bisections between the two neighbouring skews whose winners differ. Both requests
stay up to T_END_NS. ngspice writes the waveforms; everything is judged here from
them:

  overlap  the smaller of the two grants, at every time point of the run, stays
           under OVERLAP_FRAC x VDD (the mission's "never both grants");
  one      at T_END_NS exactly one grant is above 90 % of VDD and the other under
           10 % (no grant lost, none both);
  settle   the winning grant's last rise through 90 % of VDD, after the first
           request's 50 % crossing at its pin, within SETTLE_NS[corner]: the
           metastability resolution is what grows as the skew nears the balance.

A point that fails any term fails the corner; a missing waveform, an unparsed line
or a run that did not reach T_END_NS is an error, never a pass.

The grid (GRID_PS): 51 skews from -100 to +100 ps, densest near zero (0, +-0.1,
+-0.25, +-0.5, +-1 ps ...), refined by count (REFINE bisections) towards the
latch's balance. The planted fault of the mission (the filter removed, plain
inverters as output stages: tests/test_mutex.py) raises both grants only within
about 0.01 ps of the balance, which no fixed grid can promise to hit (on the
schematic 0.1 ps away the smaller grant reached 37 mV): the bisections find it, and
the real cell runs the same grid and the same bisections.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

from common import description, kit
from common.kit import main_guard
from signoff import spicebench as sb
from common.files import write_atomic

INV = "sky130_fd_sc_hd__inv_1"
# skew of R2's source after R1's (ps); dense near zero, where the latch balances
POSITIVE_PS = (0.1, 0.25, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 35, 40,
               50, 60, 70, 80, 90, 100)
GRID_PS = tuple(sorted({0.0} | {float(p) for p in POSITIVE_PS} | {-float(p) for p in POSITIVE_PS}))
EDGE_PS = 50          # the ideal sources' ramps, before the kit inverters
T_REQ_NS = 0.5        # R1's source moves here
T_END_NS = 20.0       # the run ends; grants are read here (past every settle bound)
# largest time step (ps). Against 2 ps steps (3 x the run time) the slowest settles
# and the faulted copy's overlaps moved by under 8 %, the cell's own overlap (a few
# mV) by 1 mV.
STEP_PS = 10.0
# The smaller grant stays under this fraction of VDD: a clean low, the extracted
# simulation's own level (signoff/sim_cell.CLEAN_LO), stricter than the 0.2 x VDD
# the mutex issue names. With the filter removed the schematic's grants both reached
# 0.397 V at tt and 0.327 V at ss at the balance, past 0.2 x VDD at ss by 2 % only
# (the faulted layout's extraction: 0.50 and 0.44 V); the cell with its filter stays
# under 10 mV at every skew.
OVERLAP_FRAC = 0.1
END_HI, END_LO = 0.9, 0.1
# First request to a settled grant (ns). At the balance the latch resolves from the
# simulation's own numerical noise: on the cell's extraction the slowest settle over
# the refined grid was 2.09 ns at tt and 8.24 ns at ss (the schematic's 1.24 and
# 4.37 ns, with 2 ps steps and PWL sources); each bound is about twice the extraction's.
SETTLE_NS = {"tt": 4.0, "ss": 15.0, "ff": 4.0}
REFINE = 24           # bisections of the skew where the winner changes


class SweepError(Exception):
    pass


def pins(desc):
    """(requests, grants) of a two-request arbiter, in description order."""
    if desc.kind != "arbiter" or len(desc.inputs) != 2:
        raise SweepError(f"{desc.path}: not a two-request arbiter (kind {desc.kind}, "
                         f"inputs {desc.inputs})")
    return desc.inputs, desc.outputs


def source(k, vdd):
    """The ideal source before request k's inverter: high, then a linear fall over
    EDGE_PS starting at T_REQ_NS plus the delay (ps) held by node d<k>, so that the pin
    rises. A behavioural source, not a PWL: ngspice takes a PWL's corners as time
    breakpoints, and two of them 1e-18 s apart (the bisection's skews) stopped it with
    "timestep too small"; the delay is a node voltage, changed by `alter` between points."""
    return (f"B{k} s{k} 0 V = {vdd} * (1 - min(max((time - {T_REQ_NS}e-9 - v(d{k}) * 1e-12)"
            f" / {EDGE_PS}e-12, 0), 1))")


def deck(netlist, desc, corner):
    """The circuit: both requests' sources and inverters, the cell, the grants' loads.
    The points are sent one by one over the session's pipe (point_commands)."""
    vdd = sb.CORNERS[corner][1]
    reqs, grants = pins(desc)
    d = sb.header(corner, netlist, with_hd=True)
    sig = {}
    for k, p in enumerate(reqs):
        d += (f"Vd{k} d{k} 0 0\n{source(k, vdd)}\n"
              f"XD{k} s{k} 0 0 vdd vdd r{k} {INV}\n")
        sig[p] = f"r{k}"
    for k, p in enumerate(grants):
        d += f"XL{k} g{k} 0 0 vdd vdd g{k}l {INV}\n"
        sig[p] = f"g{k}"
    d += sb.instance_line(netlist, desc.name, "DUT", sig) + "\n"
    return d + ".control\nset wr_singlescale\nset wr_vecnames\noption method=trap\n.endc\n.end\n"


def point_commands(n, skew):
    """One point: R2's source delayed by skew (ps; negative: R1's by -skew), a
    transient, its waveforms to point<n>.txt."""
    return [f"alter vd0 dc = {max(-skew, 0.0)!r}",
            f"alter vd1 dc = {max(skew, 0.0)!r}",
            # the end 0.15 step past T_END_NS: ending on a whole number of 2 ps steps,
            # ngspice 45 stopped at the end on a step of 2.5e-24 s ("timestep too small")
            # at 4 of this grid's skews; 0.15 step past it, none did
            f"tran {STEP_PS:g}p {T_END_NS + 0.15 * STEP_PS * 1e-3:.4f}n 0 {STEP_PS:g}p",
            f"wrdata point{n}.txt v(r0) v(r1) v(g0) v(g1)", "destroy all"]


def read_wave(path):
    """(t, r1, r2, g1, g2) arrays from a wrdata file (one time column, names first).
    An absent or short file, other columns, or a line that is not five finite numbers
    (a truncated or garbled file) is an error naming the file and line."""
    lines = Path(path).read_text().splitlines() if Path(path).exists() else []
    if len(lines) < 3:
        raise SweepError(f"{path}: no waveform")
    head = lines[0].split()
    want = ["time", "v(r0)", "v(r1)", "v(g0)", "v(g1)"]
    if [h.lower() for h in head] != want:
        raise SweepError(f"{path}: columns {head}, not {want}")
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise SweepError(f"{path}:{n}: unparsed line: {line.strip()[:60]}")
        if len(row) != len(want):
            raise SweepError(f"{path}:{n}: {len(row)} columns, not {len(want)} (a truncated "
                             f"or ragged waveform)")
        if not all(np.isfinite(row)):
            raise SweepError(f"{path}:{n}: a value that is not finite: {line.strip()[:60]}")
        rows.append(row)
    if len(rows) < 2:
        raise SweepError(f"{path}: no waveform (fewer than two time points)")
    a = np.array(rows)
    return tuple(a[:, k] for k in range(5))


def rise_through(t, v, level, last=False):
    """The first (last: the last) time v rises through level, linear between points;
    None if it never does."""
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if not len(up):
        return None
    i = up[-1 if last else 0]
    return t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])


def judge(t, r1, r2, g1, g2, vdd, skew_ps, settle_ns):
    """One point's figures and verdict: a dict with overlap (V), winner (0, 1 or None),
    settle (ns, None if no grant settled), pin skew (ps) and why (empty: passed)."""
    if t[-1] < T_END_NS * 1e-9 * (1 - 1e-6):
        raise SweepError(f"skew {skew_ps} ps: the run stopped at {t[-1]:.4g} s")
    why = []
    overlap = float(np.max(np.minimum(g1, g2)))
    if overlap >= OVERLAP_FRAC * vdd:
        why.append(f"both grants up: the smaller reaches {overlap:.3f} V "
                   f"(limit {OVERLAP_FRAC * vdd:.3f} V)")
    ends = (g1[-1], g2[-1])
    hi = [k for k, v in enumerate(ends) if v > END_HI * vdd]
    lo = [k for k, v in enumerate(ends) if v < END_LO * vdd]
    winner = hi[0] if len(hi) == 1 and len(lo) == 1 else None
    if winner is None:
        why.append(f"not exactly one grant at the end: G1 {ends[0]:.3f} V, G2 {ends[1]:.3f} V")
    a, b = rise_through(t, r1, vdd / 2), rise_through(t, r2, vdd / 2)
    if a is None or b is None:
        raise SweepError(f"skew {skew_ps} ps: a request never rose at the pin")
    settle = None
    if winner is not None:
        up = rise_through(t, (g1, g2)[winner], END_HI * vdd, last=True)
        settle = None if up is None else (up - min(a, b)) * 1e9
        if settle is None:
            why.append("the winning grant never rose through 90 % of VDD")
        elif settle > settle_ns:
            why.append(f"settled {settle:.3f} ns after the first request (bound {settle_ns} ns)")
    return dict(skew_ps=skew_ps, pin_skew_ps=(b - a) * 1e12, overlap_v=overlap,
                winner=winner, settle_ns=settle, ends=[float(x) for x in ends],
                why="; ".join(why))


def worst(points):
    """(the point of the largest overlap, the point of the slowest settle): the
    greatest of each over the sweep (a point with no settle counts as the slowest)."""
    big = max(points, key=lambda p: p["overlap_v"])
    slow = max(points, key=lambda p: float("inf") if p["settle_ns"] is None else p["settle_ns"])
    return big, slow


def bracket(points):
    """The two neighbouring skews whose winners differ (G2 on the left, G1 on the
    right), the narrowest such pair; None if the winner never changes."""
    pts = sorted((p for p in points if p["winner"] is not None), key=lambda p: p["skew_ps"])
    pairs = [(a, b) for a, b in zip(pts, pts[1:]) if a["winner"] != b["winner"]]
    if not pairs:
        return None
    return min(pairs, key=lambda ab: ab[1]["skew_ps"] - ab[0]["skew_ps"])


def run_corner(netlist, desc, outdir, corner, skews=GRID_PS, refine=REFINE):
    """Every skew of the grid at one corner, then `refine` bisections of the skew
    where the winner changes (the balance of the latch, where it is metastable
    longest); returns (ok, points, table text)."""
    from harness.session import Session
    vdd = sb.CORNERS[corner][1]
    folder = Path(outdir) / f"skew_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for f in folder.glob("point*.txt"):
        f.unlink()
    points = []
    with Session(folder, deck(netlist, desc, corner), name="skew") as s:
        def run(skew):
            n = len(points)
            s.send(point_commands(n, skew))
            f = folder / f"point{n}.txt"
            if not f.exists():
                raise SweepError(f"ngspice wrote no {f} (see {folder}/skew.log)")
            points.append(judge(*read_wave(f), vdd, skew, SETTLE_NS[corner]))
            return points[-1]
        for skew in skews:
            run(skew)
        pair = bracket(points)
        for _ in range(refine if pair else 0):
            a, b = pair
            mid = run((a["skew_ps"] + b["skew_ps"]) / 2)
            if mid["winner"] is None:
                break           # no winner: a failing point already, and the balance
            pair = (a, mid) if mid["winner"] != a["winner"] else (mid, b)
    ok, points = conclude(points, pair)
    return ok, points, table(desc, corner, points, ok)


def conclude(points, pair):
    """A corner's verdict and its points in skew order: it passes only where there
    are points, none fails, and the winner changes over the grid (a row says where
    it does not)."""
    extra = [] if pair else [dict(skew_ps=float("nan"), pin_skew_ps=float("nan"),
                                  overlap_v=0.0, winner=None, settle_ns=None, ends=[],
                                  why="the winner never changes over the grid")]
    points = sorted(points, key=lambda p: p["skew_ps"]) + extra
    return bool(points) and all(not p["why"] for p in points), points


def table(desc, corner, points, ok):
    vdd = sb.CORNERS[corner][1]
    reqs, grants = pins(desc)
    L = [f"corner {corner} ({vdd} V, {sb.CORNERS[corner][2]} C): {len(points)} skews of "
         f"{reqs[1]} after {reqs[0]}; limits: the smaller grant under {OVERLAP_FRAC * vdd:.3f} V, "
         f"one grant at {T_END_NS} ns, settled within {SETTLE_NS[corner]} ns",
         f"{'skew ps':>13} {'at pins':>9} {'overlap V':>10} {'winner':>7} {'settle ns':>10}  result"]
    for p in points:
        w = "-" if p["winner"] is None else grants[p["winner"]]
        s = "-" if p["settle_ns"] is None else f"{p['settle_ns']:.4f}"
        L.append(f"{p['skew_ps']:>13.6g} {p['pin_skew_ps']:>9.3f} {p['overlap_v']:>10.4f} {w:>7} "
                 f"{s:>10}  " + ("ok" if not p["why"] else "FAIL " + p["why"]))
    big, slow = worst(points)
    L.append(f"{corner}: worst overlap {big['overlap_v']:.4f} V at skew {big['skew_ps']:g} ps; "
             f"slowest settle " + ("none" if slow["settle_ns"] is None else
                                   f"{slow['settle_ns']:.4f} ns") + f" at skew {slow['skew_ps']:g} ps")
    L.append(f"{corner}: {'PASS' if ok else 'FAIL'} ({sum(1 for p in points if p['why'])} of "
             f"{len(points)} skews fail)")
    return "\n".join(L) + "\n"


def plot(results, desc, png):
    """Overlap and settle against skew, one line per corner (PNG)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a, b) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for corner, points in results.items():
        vdd = sb.CORNERS[corner][1]
        x = [p["skew_ps"] for p in points]
        a.plot(x, [p["overlap_v"] / vdd for p in points], "o-", ms=3, label=corner)
        b.plot(x, [np.nan if p["settle_ns"] is None else p["settle_ns"] for p in points],
               "o-", ms=3, label=corner)
    a.axhline(OVERLAP_FRAC, color="r", lw=0.8, ls="--", label="limit")
    a.set_ylabel("smaller grant, max / VDD")
    b.set_ylabel("first request to settled grant (ns)")
    b.set_xlabel(f"skew: {desc.inputs[1]} after {desc.inputs[0]} (ps, at the sources)")
    b.set_xscale("symlog", linthresh=1.0)
    for ax in (a, b):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=8)
    fig.suptitle(f"{desc.name}: request-skew sweep")
    fig.tight_layout()
    tmp = Path(png).with_suffix(".tmp.png")
    fig.savefig(tmp, dpi=100)
    plt.close(fig)
    tmp.replace(png)


def provenance(argv):
    """The run that made the figures, for the reports that cite them: the command (paths
    under the repository written relative to it) and the commit, marked where the
    working tree differed from it. Written down only; nothing is judged by it."""
    import subprocess
    from common.paths import REPO

    def rel(a):
        try:
            return str(Path(a).resolve().relative_to(REPO))
        except ValueError:
            return a
    git = lambda *c: subprocess.run(["git", *c], cwd=REPO, capture_output=True, text=True)
    head = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    commit = head.stdout.strip() if head.returncode == 0 else "unknown (no git)"
    return dict(command="python -m signoff.mutex_sweep " + " ".join(rel(a) for a in argv),
                commit=commit + (" with uncommitted changes" if dirty else ""))


def check(netlist, desc, outdir, corners=("tt", "ss"), skews=GRID_PS):
    """Every corner (two ngspice at most at once): (ok, {corner: points}, {corner: text})."""
    pins(desc)
    res = sb.run_parallel([lambda c=c: run_corner(netlist, desc, outdir, c, skews)
                           for c in corners])
    return (bool(res) and all(r[0] for r in res), {c: r[1] for c, r in zip(corners, res)},
            {c: r[2] for c, r in zip(corners, res)})


@main_guard
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("outdir")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    a = ap.parse_args(argv)
    kit.kit_root()
    corners = [c for c in a.corners.split(",") if c]
    if not corners:
        ap.error("no corner given")
    for c in corners:
        if c not in sb.CORNERS:
            ap.error(f"unknown corner {c} (known: {', '.join(sb.CORNERS)})")
    if not Path(a.netlist).exists():
        print(f"mutex_sweep: no netlist {a.netlist}", file=sys.stderr)
        return 1
    desc = description.load_or_exit(a.cell, a.desc, "mutex_sweep")
    try:
        ok, results, texts = check(a.netlist, desc, a.outdir, corners)
        plot(results, desc, Path(a.outdir) / "skew_sweep.png")
        write_atomic(Path(a.outdir) / "skew.json", json.dumps(dict(
            cell=desc.name, netlist=Path(a.netlist).name, ok=ok, run=provenance(argv),
            grid_ps=list(GRID_PS),
            refine=REFINE, overlap_frac=OVERLAP_FRAC, settle_ns=SETTLE_NS,
            corners={c: dict(vdd=sb.CORNERS[c][1], points=results[c]) for c in corners}),
            indent=1) + "\n")
    except (SweepError, sb.BenchError) as e:
        print(f"mutex_sweep: FAIL: {e}", file=sys.stderr)
        return 1
    for c in corners:
        print(texts[c])
    print("mutex_sweep:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
