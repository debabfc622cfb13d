"""Race-through: a back-to-back pair of one D flip-flop, FF1.Q wired straight to FF2.D.

    python -m harness.race CELL [CELL ...] [--corners tt,ss,ff] [--folder DIR]
                           [--netlist FILE] [--report]

CELL is a kit cell (sky130_fd_sc_hd__dfxtp_1: the harness's own Magic extraction of the
kit GDS, parasitic C included) or a cell of ours (its signed-off extraction,
build/<cell>/<cell>.pex.spice, pins from its description); --netlist gives any netlist
holding `.subckt CELL` (one CELL only).

The bench (one per corner, both stages the same netlist, one supply):
  FF1.D   an ideal source taking SEQUENCE[k-1] D_LEAD ns before the k-th clock edge;
  FF1.Q   wired straight to FF2.D: zero logic, FF2's D pin its only load;
  FF2.Q   a kit inv_1 input plus 2 fF (the Liberty bench's load, harness/constraints.py);
  clock   per stage an ideal source (SOURCE_RAMP ramps) through CLOCK_BUFFERS (kit
          cells, copied from the kit SPICE at run time) to the stage's CLK pin. The
          two paths are identical and their sources the same waveform, FF2's delayed by
          the extra skew: at skew 0 both CLK pins see the same edge, as on one clock net.
A stage of kit buffers rather than an ideal ramp at the pins gives the CLK pins the
slew of a clock tree leaf.

Verdict at one skew (judge): for every edge from JUDGED_FROM, FF2's Q after the edge
(read at two fixed times after FF2's source edge: half a period, so it must have settled
by then, and just before its next edge) equals FF1's Q read just before the edge, never
FF1's new value; within FF2's cycle Q2 crosses VDD/2 once where its level at the cycle's
start differs from that value and never where it is the same. FF1 must follow its D
(its Q before and after each edge), and after the last edge both stages are read again
once settled. A level is read only within 10 % of VDD of a rail; a sample the waveform
lacks, a level between, or a crossing out of place fails the edge, with a line naming
it. Each edge is judged on the levels read at it, so one wrong edge fails alone.

Margin (search): the skew on GRID_PS, from 0 up, before the first failing grid point,
refined by BISECTIONS halvings between it and that point: every skew tried from 0 to
the margin passed (the first range of passing skews, as far as the points tell). A fail
at skew 0 fails the corner; if every grid point passes, the margin is at least the
grid's top.

Re-check (recheck): an independent bench of its own (see there), whose D sequence
also takes the pair through the four states (Q2, Q1, D) before an edge where FF1's Q
moves; at RC_PS below the margin every race edge must hold, and at RC_PS above it one
must fail, FF1's rise or fall as the edge that failed first in the search among them;
a corner that failed at skew 0 must fail there.

One ngspice session per cell and corner (models loaded once, one thread), at most two
at once, in FOLDER/CELL/CORNER (FOLDER: build/race). Prints the transients and the
ngspice CPU seconds of each; --report writes reports/race.md for the cells given.
Exit 0 every corner passes at skew 0 and its re-check agrees, 1 otherwise, 2 bad input
or a failed bench (one line: `race: ...`), 3 nokit.
"""
import argparse
import bisect
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from common import description, kit
from common.files import write_atomic
from common.kit import main_guard
from common.paths import BUILD, REPO, REPORTS, cell_src
from common.run import ToolError, cpu_seconds
from signoff import spicebench as sb
from signoff.sim_cell import CLEAN_HI, CLEAN_LO, read_wave, reaches
from . import bench, constraints, netlists
from .session import Session

# D of FF1 before each rising edge k = 1..N. Edges 1 and 2 load 0 into both stages
# (their state at DC is unknown); from edge 3 every triple (Q2, Q1, D) before an edge
# where FF1 changes occurs twice: 001 (edges 3, 9), 010 (4, 13), 101 (5, 12), 110
# (7, 11): FF1's Q rises at 4 edges and falls at 4, FF2's Q rises at 4 and falls at 4.
SEQUENCE = (0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 1, 0, 0)
JUDGED_FROM = 3

PERIOD = 4.0          # ns, 50 % duty
FIRST_EDGE = 2.0      # ns: the first rising edge of FF1's clock source
SOURCE_RAMP = 0.05    # ns, 0-100 %, of the ideal sources
D_LEAD = 1.6          # ns: D takes its next value this long before FF1's source edge
GUARD = 0.2           # ns: "before an edge" is read this long before its source edge
SETTLE = 2.0          # ns past the last cycle of the largest skew: the settled read
TMAX = 0.01           # ns, the largest time step

GRID_PS = tuple(range(0, 2001, 250))   # extra skew to FF2, ps (top: PERIOD / 2)
BISECTIONS = 5                         # 250 ps / 2**5 = 7.8 ps

CLOCK_BUFFERS = ("sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__clkbuf_1")
Q_LOAD_CELL = constraints.SPEC.q_load_cell
Q_LOAD_FF = constraints.SPEC.q_load_ff
CORNERS = ("tt", "ss", "ff")


class RaceError(Exception):
    pass


# ---------------------------------------------------------------- timeline (ns)

def edge_time(k):
    """FF1's source edge k (1-based); FF2's is skew later."""
    return FIRST_EDGE + (k - 1) * PERIOD


def t_end():
    return edge_time(len(SEQUENCE)) + GRID_PS[-1] * 1e-3 + PERIOD + SETTLE


def settled_time():
    return t_end() - 0.1


def sample_times(k, skew_ps):
    """The fixed reads of edge k at a skew: FF1's Q before and after its edge, FF2's
    Q mid-cycle and at the end of its cycle, and FF2's cycle (the crossings window)."""
    t, u = edge_time(k), edge_time(k) + skew_ps * 1e-3
    return {"q1_before": t - GUARD, "q1_after": t + PERIOD - GUARD,
            "q2_mid": u + PERIOD / 2, "q2_end": u + PERIOD - GUARD,
            "window": (u - GUARD, u + PERIOD - GUARD)}


def clock_pwl(skew_ps, vdd):
    """A stage's clock source: rising at each edge (plus the skew), falling half a period
    later; low after the last cycle."""
    ch = []
    for k in range(1, len(SEQUENCE) + 1):
        t = edge_time(k) + skew_ps * 1e-3
        ch += [(t, 1), (t + PERIOD / 2, 0)]
    return bench.pwl(bench.levels(ch, 0, SOURCE_RAMP), vdd)


def data_pwl(vdd):
    ch = [(edge_time(k) - D_LEAD, d) for k, d in enumerate(SEQUENCE, 1)]
    return bench.pwl(bench.levels(ch, 0, SOURCE_RAMP), vdd)


# ---------------------------------------------------------------- verdict

def level(v, vdd):
    """1 within 10 % of VDD of VDD, 0 within 10 % of 0, else None (no readable level)."""
    return 1 if v > CLEAN_HI * vdd else 0 if v < CLEAN_LO * vdd else None


def _at(t, y, x_ns):
    """y at x_ns, linear between points; None outside the waveform."""
    x = x_ns * 1e-9
    if not t or x < t[0] or x > t[-1]:
        return None
    i = bisect.bisect_left(t, x)
    if t[i] == x:
        return y[i]
    f = (x - t[i - 1]) / (t[i] - t[i - 1])
    return y[i - 1] + f * (y[i] - y[i - 1])


def crossings(t, y, lo_ns, hi_ns, vdd):
    """How often y crosses VDD/2 between lo_ns and hi_ns (its ends read by interpolation)."""
    pts = [_at(t, y, lo_ns)] + [v for x, v in zip(t, y) if lo_ns * 1e-9 < x < hi_ns * 1e-9] \
        + [_at(t, y, hi_ns)]
    above = [v > vdd / 2 for v in pts if v is not None]
    return sum(a != b for a, b in zip(above, above[1:]))


def _read(t, y, name, x_ns, vdd, why):
    """The level of y at x_ns; a missing sample or a level between the rails goes to why."""
    v = _at(t, y, x_ns)
    if v is None:
        span = f"{t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns" if t else "nothing"
        why.append(f"no sample of {name} at {x_ns:.3f} ns (the waveform spans {span})")
        return None, None
    lv = level(v, vdd)
    if lv is None:
        why.append(f"{name} at {x_ns:.3f} ns is {v:.3f} V: not within 10 % of a rail")
    return v, lv


def judge(t, q1, q2, skew_ps, vdd, seq=SEQUENCE):
    """(ok, rows) of one run: t in s, q1 and q2 (FF1's and FF2's Q) in V. One row per
    judged edge and one for the settled end: {edge, volts, why, ok}; ok is every row's.
    Each edge is judged on the levels read at it (FF1 before, FF2 at the start of its
    cycle), so one wrong edge fails alone; FF1's levels are also held to its D."""
    rows = []
    for k in range(JUDGED_FROM, len(seq) + 1):
        st, why, volts = sample_times(k, skew_ps), [], {}
        old, new = seq[k - 2], seq[k - 1]
        v, before = _read(t, q1, "Q1", st["q1_before"], vdd, why)
        volts["q1_before"] = v
        v, q2_old = _read(t, q2, "Q2", st["window"][0], vdd, why)
        volts["q2_before"] = v
        if before is not None and before != old:
            why.append(f"FF1's Q before the edge is {before}, not D of the edge before ({old})")
        v, after = _read(t, q1, "Q1", st["q1_after"], vdd, why)
        volts["q1_after"] = v
        if after is not None and after != new:
            why.append(f"FF1's Q after the edge is {after}, not its D ({new})")
        for name in ("q2_mid", "q2_end"):
            v, got = _read(t, q2, "Q2", st[name], vdd, why)
            volts[name] = v
            if got is not None and before is not None and got != before:
                why.append(f"Q2 at {st[name]:.3f} ns is {got}: FF2 took FF1's new value, "
                           f"not its Q before the edge ({before})")
        if q2_old is not None and before is not None:
            n = crossings(t, q2, *st["window"], vdd)
            want = int(q2_old != before)
            if n != want:
                why.append(f"Q2 crosses VDD/2 {n} times between {st['window'][0]:.3f} and "
                           f"{st['window'][1]:.3f} ns, not {want} (from {q2_old} to {before})")
        rows.append({"edge": k, "volts": volts, "why": why, "ok": not why})
    why, volts = [], {}
    x = settled_time()
    for name, y, want in (("Q1", q1, seq[-1]), ("Q2", q2, seq[-2])):
        v, got = _read(t, y, name, x, vdd, why)
        volts[name.lower()] = v
        if got is not None and got != want:
            why.append(f"{name} settled at {x:.3f} ns is {got}, not {want}")
    rows.append({"edge": "settled", "volts": volts, "why": why, "ok": not why})
    return all(r["ok"] for r in rows), rows


def first_edge(rows, seq=SEQUENCE):
    """How FF1's Q moved at the first failing edge: "rise", "fall", "none" (it held
    there), or "settled" (only the settled read failed); None if no row failed."""
    bad = [r["edge"] for r in rows if not r["ok"]]
    if not bad:
        return None
    k = bad[0]
    if k == "settled":
        return "settled"
    return "none" if seq[k - 1] == seq[k - 2] else ("rise" if seq[k - 1] else "fall")


def failures(rows, skew_ps):
    """One line per failing row."""
    return [f"skew {skew_ps:g} ps, edge {r['edge']}: " + "; ".join(r["why"])
            for r in rows if not r["ok"]]


# ---------------------------------------------------------------- margin

def search(passes, grid=GRID_PS, bisections=BISECTIONS):
    """The margin: {"margin": ps or None (fails at grid[0]), "first_fail": ps or None
    (every grid point passed), "beyond_grid": bool, "points": [(skew ps, ok)]}.
    passes(skew_ps) -> bool. The grid is walked from its first point up to the first
    that fails; the last pass and that fail are then halved `bisections` times."""
    points = []

    def try_(s):
        ok = bool(passes(s))
        points.append((s, ok))
        return ok

    grid = sorted(grid)
    if not try_(grid[0]):
        return {"margin": None, "first_fail": grid[0], "beyond_grid": False, "points": points}
    lo, hi = grid[0], None
    for s in grid[1:]:
        if not try_(s):
            hi = s
            break
        lo = s
    if hi is None:
        return {"margin": lo, "first_fail": None, "beyond_grid": True, "points": points}
    for _ in range(bisections):
        mid = (lo + hi) / 2
        if try_(mid):
            lo = mid
        else:
            hi = mid
    return {"margin": lo, "first_fail": hi, "beyond_grid": False, "points": points}


# ---------------------------------------------------------------- bench

def pins_of(cell):
    """A flip-flop's CLK, D and Q pins: a cell of ours from its description, a kit
    cell (or any other) CLK, D, Q."""
    if (cell_src(cell) / f"{cell}.toml").exists():
        d = description.of_cell(cell)
        if d.kind != "flip-flop":
            line = next((i for i, text in enumerate(d.path.read_text().splitlines(), 1)
                         if text.strip().startswith("kind")), 1)
            raise RaceError(f"{d.path}:{line}: {cell} is a {d.kind} cell, not a flip-flop")
        return {"CLK": d.clock, "D": d.data_pin, "Q": d.outputs[0]}
    return {"CLK": "CLK", "D": "D", "Q": "Q"}


def deck(netlist, cell, pins, kitcells, corner):
    section, vdd, temp = sb.CORNERS[corner]

    def kinst(name, sub, a, y):
        out = "X" if "buf" in sub else "Y"
        return sb.instance_line(kitcells, sub, name, {"A": a, out: y})

    d = [f"* ectype-ring race-through bench: {cell}, corner {corner} ({vdd} V, {temp} C)",
         kit.spice_section(section).rstrip("\n"), f".temp {temp}",
         f".include {Path(kitcells).resolve()}", f".include {Path(netlist).resolve()}",
         f"Vdd vdd 0 {vdd}",
         "Vc1 cs1 0 pwl(0 0 1n 0)", "Vc2 cs2 0 pwl(0 0 1n 0)", "Vd d1 0 pwl(0 0 1n 0)"]
    for stage in (1, 2):
        node = f"cs{stage}"
        for i, buf in enumerate(CLOCK_BUFFERS):
            nxt = f"clk{stage}" if i == len(CLOCK_BUFFERS) - 1 else f"cb{stage}_{i}"
            d.append(kinst(f"B{stage}_{i}", buf, node, nxt))
            node = nxt
    d += [sb.instance_line(netlist, cell, "FF1", {pins["CLK"]: "clk1", pins["D"]: "d1",
                                                  pins["Q"]: "q1"}),
          sb.instance_line(netlist, cell, "FF2", {pins["CLK"]: "clk2", pins["D"]: "q1",
                                                  pins["Q"]: "q2"}),
          kinst("LD", Q_LOAD_CELL, "q2", "ld"), f"CL q2 0 {Q_LOAD_FF}f", ".end"]
    return "\n".join(d) + "\n"


def _proc_cpu(pid):
    """CPU seconds (user + system) of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def run_corner(netlist, cell, pins, corner, folder, grid=GRID_PS, bisections=BISECTIONS,
               recheck_too=True):
    """The verdict at skew 0 and the margin of one netlist at one corner, one session,
    then the re-check. grid=(0.0,), bisections=0, recheck_too=False: the verdict at skew
    0 alone (one transient; the margin is then 0 where it passes), the least run that
    tells whether a pair races."""
    vdd = sb.CORNERS[corner][1]
    folder = Path(folder)
    kitcells = netlists.write_kit_subckts(sorted(set(CLOCK_BUFFERS) | {Q_LOAD_CELL}),
                                          folder / "kitcells.spice")
    t0 = time.monotonic()
    fails = {}
    with Session(folder, deck(netlist, cell, pins, kitcells, corner), name="race") as s:
        s.send(["set wr_singlescale", "set wr_vecnames"])

        def passes(skew_ps):
            wave = folder / f"wave_{skew_ps:.3f}ps.dat"
            wave.unlink(missing_ok=True)   # no stale file may pass for this run
            s.transient([f"alter @vc1[pwl] = {clock_pwl(0, vdd)}",
                         f"alter @vc2[pwl] = {clock_pwl(skew_ps, vdd)}",
                         f"alter @vd[pwl] = {data_pwl(vdd)}"],
                        bench.tran(t_end(), TMAX),
                        [f"wrdata {wave.name} v(q1) v(q2)"])
            t, cols = read_wave(wave)
            if any(len(c) != 2 for c in cols):
                raise sb.BenchError(f"{wave}: not the two waveforms v(q1) v(q2)")
            reaches(t, t_end() * 1e-9, wave)
            ok, rows = judge(t, [c[0] for c in cols], [c[1] for c in cols], skew_ps, vdd)
            if not ok:
                fails[skew_ps] = (failures(rows, skew_ps), first_edge(rows))
            return ok

        found = search(passes, grid, bisections)
        cpu = _proc_cpu(s.proc.pid)
        transients = s.transients
    lines0, _ = fails.get(sorted(grid)[0], ([], None))
    lines, edge = fails.get(found["first_fail"], ([], None))
    res = {"cell": cell, "corner": corner, "vdd": vdd, "temp": sb.CORNERS[corner][2],
           "netlist": str(netlist), "passes_at_0": found["margin"] is not None, **found,
           "fails_at_0": lines0, "first_fail_lines": lines, "limiting_edge": edge,
           "transients": transients, "cpu_seconds": cpu, "seconds": time.monotonic() - t0}
    res["recheck"] = recheck(netlist, cell, pins, corner, folder / "recheck", res) \
        if recheck_too else None
    write_atomic(folder / "race.json", json.dumps(res, indent=1) + "\n")
    return res


# ---------------------------------------------------------------- independent re-check
# Its own timeline, waveform text and reading (ngspice's meas at fixed times, against
# VDD/2), sharing no timeline, verdict or search code with the bench above; only the
# bench's definition (the kit clock buffers, FF2's load) is the same. After two edges
# that load 0, FF1's Q rises and falls twice each, once with FF2's Q at 0 before the
# edge and once at 1: the four states (Q2, Q1, D) before an edge where FF1 moves, as
# in the search's sequence. The state matters: where FF2's Q was 1 before FF1 rises
# (101) FF2's slave must be written a 1, where it was 0 (001) it need only keep its 0,
# and the two fail at different skews (a slowed local clock inverter in
# ec_dff_ppc603_1 fails at 101 and not at 001 between 172 and 184 ps at tt).
RC_PS = 20.0          # ps below the margin (every race edge must hold) and above it
RC_PERIOD = 5.0       # ns
RC_FIRST = 1.5        # ns, FF1's first source edge
RC_RAMP = 0.06        # ns, 0-100 %
RC_D = (0, 0, 1, 0, 1, 1, 0)   # D before each edge
RC_READ = 2.5         # ns after a stage's source edge, its Q is read


def recheck_deck(netlist, cell, pins, kitcells, corner):
    section, vdd, temp = sb.CORNERS[corner]
    d = [f"* race re-check: {cell} {corner}", kit.spice_section(section).rstrip("\n"),
         f".temp {temp}", f".include {Path(kitcells).resolve()}",
         f".include {Path(netlist).resolve()}", f"Vp vp 0 {vdd}",
         "Va ca 0 pwl(0 0 1n 0)", "Vb cb 0 pwl(0 0 1n 0)", "Vdin din 0 pwl(0 0 1n 0)"]
    for src, pin in (("ca", "ka"), ("cb", "kb")):
        nodes = [src] + [f"{pin}{i}" for i in range(len(CLOCK_BUFFERS) - 1)] + [pin]
        d += [sb.instance_line(kitcells, b, f"R{pin}{i}", {"A": nodes[i], "X": nodes[i + 1]},
                               supply="vp") for i, b in enumerate(CLOCK_BUFFERS)]
    d += [sb.instance_line(netlist, cell, "S1", {pins["CLK"]: "ka", pins["D"]: "din",
                                                 pins["Q"]: "m"}, supply="vp"),
          sb.instance_line(netlist, cell, "S2", {pins["CLK"]: "kb", pins["D"]: "m",
                                                 pins["Q"]: "z"}, supply="vp"),
          sb.instance_line(kitcells, Q_LOAD_CELL, "RL", {"A": "z", "Y": "zl"}, supply="vp"),
          f"CRL z 0 {Q_LOAD_FF}f", ".end"]
    return "\n".join(d) + "\n"


def _rc_wave(levels, times, vdd):
    """A PWL list: 0 at t=0, then each (time ns) a ramp to its level (0/1)."""
    pts, last = ["0 0"], 0
    for t, v in zip(times, levels):
        if v != last:
            pts += [f"{t:.4f}n {last * vdd:.3f}", f"{t + RC_RAMP:.4f}n {v * vdd:.3f}"]
            last = v
    return "[ " + " ".join(pts) + " ]"


def recheck_run(session, skew_ps, vdd):
    """{"rise": FF2 took FF1's old value at every edge where FF1's Q rises, "fall": at
    every edge where it falls} at one skew, from ngspice's measures; FF1 not following
    D, FF2 wrong at an edge where FF1 holds (no race there), or a measure lost or failed,
    is a BenchError naming it."""
    s = skew_ps * 1e-3
    edges = [RC_FIRST + i * RC_PERIOD for i in range(len(RC_D))]
    clk = lambda dt: _rc_wave([1, 0] * len(edges),
                              [t + dt + f for t in edges for f in (0, RC_PERIOD / 2)], vdd)
    din = _rc_wave(RC_D, [t - 2.0 for t in edges], vdd)
    # FF1's Q after every edge; FF2's after every edge from the second (FF1's Q of edge 1)
    reads = {f"m{k}": ("m", t + RC_READ) for k, t in enumerate(edges, 1)}
    reads.update({f"z{k}": ("z", t + s + RC_READ) for k, t in enumerate(edges, 1) if k > 1})
    stop = edges[-1] + s + RC_READ + 1.0
    got = session.transient([f"alter @va[pwl] = {clk(0)}", f"alter @vb[pwl] = {clk(s)}",
                             f"alter @vdin[pwl] = {din}"],
                            f"tran 0.005n {stop:.4f}n 0 0.005n",
                            [f"meas tran {k} find v({n}) at={t:.4f}n"
                             for k, (n, t) in reads.items()])
    where = f"{session.folder} (skew {skew_ps:g} ps)"
    for k in reads:
        if got.get(k) is None:
            raise sb.BenchError(f"{where}: measure {k} failed")
    high = {k: v > vdd / 2 for k, v in got.items() if k in reads}
    for k, d in enumerate(RC_D, 1):
        if high[f"m{k}"] != bool(d):
            raise sb.BenchError(f"{where}: FF1 did not follow D (Q {got[f'm{k}']:.3f} V "
                                f"after edge {k}, D {d})")
    out = {"rise": True, "fall": True}
    for k in range(2, len(RC_D) + 1):
        old, new = RC_D[k - 2], RC_D[k - 1]
        right = high[f"z{k}"] == bool(old)     # FF2 takes FF1's Q from before the edge
        if old == new and not right:
            raise sb.BenchError(f"{where}: FF2 did not take FF1's steady Q at edge {k} "
                                f"(Q {got[f'z{k}']:.3f} V)")
        if old != new and not right:
            out["rise" if new else "fall"] = False
    return out


def recheck_verdict(res, below, above):
    """Whether the re-check agrees with the race run res: below the margin (or at the
    grid's top when every grid point passed) both edges hold; above it (or at skew 0 when
    the run failed there) an edge fails, among them the run's limiting edge. below and
    above: {"rise": ok, "fall": ok} or None where not run. -> (ok, why)."""
    why = []
    if below is not None and not all(below.values()):
        why.append("an edge fails below the margin: "
                   + ", ".join(e for e, ok in below.items() if not ok))
    if above is not None:
        failed = [e for e, ok in above.items() if not ok]
        if not failed:
            why.append("both edges hold above the margin")
        elif res["limiting_edge"] in ("rise", "fall") and res["limiting_edge"] not in failed:
            why.append(f"the run's limiting edge ({res['limiting_edge']}) holds above the "
                       f"margin; {', '.join(failed)} fails")
    return not why, why


def recheck_skews(res):
    """(below, above) skews (ps) of the re-check for a race run, None where not run."""
    if res["margin"] is None:
        return None, GRID_PS[0]
    if res["beyond_grid"]:
        return max(GRID_PS[0], res["margin"] - RC_PS), None
    return max(GRID_PS[0], res["margin"] - RC_PS), res["margin"] + RC_PS


def recheck(netlist, cell, pins, corner, folder, res):
    vdd = sb.CORNERS[corner][1]
    folder = Path(folder)
    kitcells = netlists.write_kit_subckts(sorted(set(CLOCK_BUFFERS) | {Q_LOAD_CELL}),
                                          folder / "kitcells.spice")
    lo, hi = recheck_skews(res)
    with Session(folder, recheck_deck(netlist, cell, pins, kitcells, corner), name="recheck") as s:
        below = recheck_run(s, lo, vdd) if lo is not None else None
        above = recheck_run(s, hi, vdd) if hi is not None else None
        cpu, n = _proc_cpu(s.proc.pid), s.transients
    ok, why = recheck_verdict(res, below, above)
    return {"below_ps": lo, "above_ps": hi, "below": below, "above": above, "ok": ok,
            "why": why, "transients": n, "cpu_seconds": cpu}


def prepare(cell, netlist, folder):
    """(source, netlist, pins) of one cell, before any run: source "given", "signed-off"
    or "kit" (netlist then a callable that extracts it into a folder). An unknown cell,
    a missing netlist or one without the cell's pins is an error here, with nothing
    written."""
    pins = pins_of(cell)
    variants = netlists.variants(cell, netlist)
    if netlist:
        source, path = "given", variants["given"](folder)
    elif cell.startswith(netlists.KIT_PREFIX):
        return "kit", variants["extracted"], pins
    else:
        source, path = "signed-off", variants["extracted"](folder)
    netlists.check_pins(path, cell, pins.values())
    return source, path, pins


SOURCES = {"kit": "the harness's own Magic extraction of the kit GDS, parasitic C",
           "signed-off": "its signed-off extraction"}


def source_words(o):
    return SOURCES[o["source"]] if o["source"] in SOURCES else f"the netlist {o['netlist']}"


def run_cells(cells, corners, folder=None, netlist=None):
    """Every cell at every corner, two sessions at a time; {cell: {"source", "netlist",
    "pins", "extract_cpu", "results": [per corner]}}. Every input is checked before any
    run folder is made."""
    if not corners:
        raise RaceError("no corner given")
    for c in corners:
        if c not in sb.CORNERS:
            raise RaceError(f"unknown corner {c} (known: {', '.join(sb.CORNERS)})")
    if netlist and len(cells) != 1:
        raise RaceError("--netlist names the netlist of one cell, not of several")
    if len(set(cells)) != len(cells):
        raise RaceError("a cell is named twice")
    for c in sorted(set(CLOCK_BUFFERS) | {Q_LOAD_CELL}):
        netlists.kit_subckt(c)
    root = Path(folder) if folder else BUILD / "race"
    prepared = {c: prepare(c, netlist, root / c) for c in cells}
    out = {}
    for c, (source, path, pins) in prepared.items():
        xcpu = 0.0
        if source == "kit":     # its own Magic extraction, once for every corner, timed alone
            cpu0 = cpu_seconds(own=False)
            path = path(root / c)
            xcpu = cpu_seconds(own=False) - cpu0
            netlists.check_pins(path, c, pins.values())
        for k in corners:       # no stale result may pass for a new one
            (root / c / k / "race.json").unlink(missing_ok=True)
        out[c] = {"source": source, "netlist": path, "pins": pins, "extract_cpu": xcpu}
    jobs = [(c, k) for c in cells for k in corners]
    results = sb.run_parallel([lambda c=c, k=k: run_corner(out[c]["netlist"], c, out[c]["pins"],
                                                           k, root / c / k) for c, k in jobs])
    for (c, k), r in zip(jobs, results):
        out[c].setdefault("results", []).append(r)
    return out


# ---------------------------------------------------------------- text

def margin_text(r):
    if r["margin"] is None:
        return "fails at 0"
    if r["beyond_grid"]:
        return f">= {r['margin']:g}"
    return f"{r['margin']:.1f}"


def recheck_text(r):
    rc = r["recheck"]
    parts = []
    for name, skew in (("below", rc["below_ps"]), ("above", rc["above_ps"])):
        if skew is not None:
            got = rc[name]
            parts.append(f"{skew:.1f}: " + ("both hold" if all(got.values()) else
                                            ", ".join(e for e, ok in got.items() if not ok)
                                            + " fails"))
    return ("agrees" if rc["ok"] else "DISAGREES") + " (" + "; ".join(parts) + ")"


def table(out):
    L = ["| cell | corner | passes at skew 0 | margin (ps) | first failing skew (ps) | "
         "FF1's Q edge that fails first | re-check at skew (ps) | transients | "
         "ngspice CPU (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for c, o in out.items():
        for r in o["results"]:
            rc = r["recheck"]
            ff = "none on the grid" if r["first_fail"] is None else f"{r['first_fail']:.1f}"
            L.append(f"| {c} | {r['corner']} | {'yes' if r['passes_at_0'] else 'NO'} | "
                     f"{margin_text(r)} | {ff} | {r['limiting_edge'] or '-'} | "
                     f"{recheck_text(r)} | {r['transients']} + {rc['transients']} | "
                     f"{r['cpu_seconds']:.1f} + {rc['cpu_seconds']:.1f} |")
    return "\n".join(L)


def passed(out):
    """Every corner of every cell passes at skew 0 and its re-check agrees."""
    return all(r["passes_at_0"] and r["recheck"]["ok"] for o in out.values()
               for r in o["results"])


def sequence_moves(seq=SEQUENCE):
    """{(stage, "rise"/"fall"): count} of the judged edges: FF1's Q moves from D of the
    edge before to D of the edge, FF2's from D two edges before to D of the edge before."""
    n = {}
    for k in range(JUDGED_FROM, len(seq) + 1):
        for stage, a, b in (("FF1", seq[k - 2], seq[k - 1]), ("FF2", seq[k - 3], seq[k - 2])):
            if a != b:
                key = (stage, "rise" if b else "fall")
                n[key] = n.get(key, 0) + 1
    return n


def bench_text():
    d = " ".join(map(str, SEQUENCE))
    m = sequence_moves()
    return "\n".join([
        f"- D sequence of FF1, the value before each rising edge 1 to {len(SEQUENCE)}: {d}. "
        f"Edges 1 and 2 load 0 into both stages; over the judged edges {JUDGED_FROM} to "
        f"{len(SEQUENCE)} FF1's Q rises at {m.get(('FF1', 'rise'), 0)} and falls at "
        f"{m.get(('FF1', 'fall'), 0)}, FF2's Q rises at {m.get(('FF2', 'rise'), 0)} and falls "
        f"at {m.get(('FF2', 'fall'), 0)}. D moves {D_LEAD} ns before FF1's clock source edge "
        "(the test is of the pair, not of FF1's setup).",
        f"- Clock: period {PERIOD} ns, 50 % duty, first rising edge at {FIRST_EDGE} ns; per "
        f"stage an ideal source ({SOURCE_RAMP * 1e3:.0f} ps ramps) through "
        f"{' -> '.join(CLOCK_BUFFERS)} to the CLK pin (kit cells, copied from the kit SPICE "
        "at run time). The two paths are identical and their sources the same waveform, "
        "FF2's delayed by the extra skew (so the skew at the pins is the skew at the "
        "sources): at skew 0 both CLK pins see the same edge, as on one clock net, but for "
        "the data-dependent input load of each CLK pin on its own path.",
        f"- FF1.Q drives FF2.D alone (zero logic); FF2.Q drives a {Q_LOAD_CELL} input plus "
        f"{Q_LOAD_FF:g} fF, the load of the library's Liberty bench (FF2's Q is not on the "
        "race path). One supply for every cell.",
        f"- Verdict at a skew, every edge from {JUDGED_FROM}: FF2's Q read {PERIOD / 2:g} ns and "
        f"{PERIOD - GUARD:g} ns after FF2's source edge equals FF1's Q read {GUARD:g} ns before "
        "the edge (never FF1's new value); in FF2's cycle Q2 crosses VDD/2 once where it "
        "changes and never where it holds; FF1's Q follows its D; after the last edge both "
        f"are read once more at {settled_time():g} ns. A level counts within 10 % of VDD of a "
        "rail; a missing sample or a level between fails.",
        f"- Margin: extra skew to FF2 on the grid {GRID_PS[0]} to {GRID_PS[-1]} ps in steps of "
        f"{GRID_PS[1] - GRID_PS[0]} ps, walked up to the first failing point, then "
        f"{BISECTIONS} bisections between the last pass and it "
        f"({(GRID_PS[1] - GRID_PS[0]) / 2 ** BISECTIONS:.1f} ps): every skew tried from 0 to "
        "the margin passed. A fail at skew 0 fails the corner.",
        f"- Re-check, a bench of its own (its own timeline, waveforms and reading by "
        f"ngspice's meas against VDD/2; the same kit clock buffers and FF2 load): D "
        f"{' '.join(map(str, RC_D))} at {RC_PERIOD:g} ns edges, FF1's Q rising at edges 3 "
        "(FF2 must keep 0) and 5 (FF2 must fall from 1 to 0), falling at edges 4 (FF2 must "
        "rise from 0 to 1) and 7 (FF2 must keep 1): the four states of the search's sequence. "
        f"At the margin minus {RC_PS:g} ps every one must hold; at the margin plus "
        f"{RC_PS:g} ps one must fail, FF1's rise or fall as the search's first failing FF1 "
        "edge among them; a corner that fails at skew 0 must "
        "fail there too.",
        f"- ngspice: one session per cell and corner (one thread), steps of at most "
        f"{TMAX * 1e3:g} ps, {t_end():g} ns a transient; a second session for the re-check."])


def report(out, command, commit, dirty):
    cells = list(out)
    L = ["# Race-through of back-to-back flip-flops", "",
         f"Made by `{command}` at commit {commit}"
         + (f" (with {', '.join(dirty)} from the working tree, not committed)" if dirty else "")
         + ". Each cell on its extracted netlist: "
         + ", ".join(f"{c} ({source_words(out[c])})" for c in cells) + ".", "",
         "The gate: at every corner the pair passes at skew 0 (the second stage never takes "
         "the first stage's new value) and the re-check agrees. The margin is the largest "
         "extra clock skew to the second stage that still passes. Transients and ngspice CPU "
         "seconds: the race search + the re-check.", "", table(out), ""]
    for c, o in out.items():
        if o["extract_cpu"]:
            L.append(f"{c}: Magic extraction {o['extract_cpu']:.1f} s CPU, once for all corners.")
    L += ["", "tests/test_race.py runs every flip-flop of the library on its signed-off "
          "extraction at tt, ss and ff (the gate), sky130_fd_sc_hd__dfxtp_1's extraction at "
          "the three corners, and two planted faults: in a copy of ec_dff_c2mos_1's extraction "
          "the pull-up of its second local clock inverter with 10 times its L (after CLK "
          "rises the master's pull-up for D low stays on late), which must fail at skew 0 at "
          "tt; and tests/patches/ec_dff_ppc603_1_slow_clock_inverter.patch (the local clock "
          "inverter of ec_dff_ppc603_1 at L 0.60 um, 4 x) in a copy of its schematic and "
          "stick, extracted and checked against the patched schematic, at tt, ss and ff, "
          "which UNMET.md lists for as long as the pair of the copy passes at skew 0 at every "
          "corner.", "", "## Bench", "", bench_text(), ""]
    bad = [(c, r) for c, o in out.items() for r in o["results"] if not r["passes_at_0"]]
    if bad:
        L += ["## Failures at skew 0", ""]
        for c, r in bad:
            L += [f"- {c} {r['corner']}: {line}" for line in r["fails_at_0"]]
        L.append("")
    return "\n".join(L)


def changed_sources():
    """This module's files that differ from the commit (the report says so)."""
    p = subprocess.run(["git", "status", "--porcelain", "--", "harness/race.py"], cwd=REPO,
                       capture_output=True, text=True)
    return [line[3:] for line in p.stdout.splitlines()]


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="+", metavar="CELL")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--folder", help="run folders go in FOLDER/CELL/CORNER (default build/race)")
    ap.add_argument("--netlist", help="the netlist of the one CELL (holding .subckt CELL)")
    ap.add_argument("--report", action="store_true", help="write reports/race.md")
    a = ap.parse_args(argv)
    kit.kit_root()   # nokit before anything else
    # the commit whose code runs: read before the run
    commit = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=REPO,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = changed_sources()
    try:
        out = run_cells(a.cells, [c for c in a.corners.split(",") if c], a.folder, a.netlist)
    except (RaceError, netlists.UnknownCell, sb.BenchError, ToolError,
            description.DescriptionError) as e:
        print(f"race: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    print(table(out))
    for c, o in out.items():
        for r in o["results"]:
            for line in r["fails_at_0"] + [f"re-check: {w}" for w in r["recheck"]["why"]]:
                print(f"{c} {r['corner']}: {line}")
    if a.report:
        command = " ".join(["python -m harness.race"] + list(argv if argv is not None
                                                               else sys.argv[1:]))
        write_atomic(REPORTS / "race.md", report(out, command, commit, dirty))
        print("wrote", REPORTS / "race.md")
    return 0 if passed(out) else 1


if __name__ == "__main__":
    sys.exit(main())
