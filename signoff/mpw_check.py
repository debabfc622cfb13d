"""An independent re-simulation of a flip-flop's Liberty min_pulse_width (its clock's
least high and low pulse).

    python3 -m signoff.mpw_check LIB NETLIST CELL [--desc FILE]

It shares no measurement code with the characterizer (harness/pulse_width.py) nor
with the harness: no sweep and no search, each width fixed from the Liberty value, its
own waveforms and timeline, one ngspice batch run, the waveforms written out (wrdata)
and their crossings found here. At the corner the file names (its
default_operating_conditions), on the extracted netlist, at every CLK slew of the
clock pin's min_pulse_width group (index_1), for the high pulse (rise_constraint:
the clock falls W after the capturing edge) and the low pulse (fall_constraint: D
moves while the clock is high, the clock falls and rises W later):

  stable   Clk-to-Q (capturing edge to Q, 50 % points) for Q rising and Q falling
           with both pulses wide;
  capture  at the written width + 5 ps, for Q rising and Q falling: Q crosses VDD/2 to
           its new level with Clk-to-Q within 10 % of the stable value, never crosses
           back, and ends within 10 % of VDD of the new rail;
  miss     at the written width - 20 ps: Q fails or pushes out past 10 % for at least
           one Q edge (the width is the larger over the two: the other may capture).
A pulse is no narrower than its ramp (0-100 %, the slew / 0.6: the narrowest pulse that
reaches the rail, the characterizer's floor): where the written width is that ramp
(within FLOOR_PS) there is no narrower full pulse, and the miss row states the width is
the floor; where the width - 20 ps is narrower than the ramp but the width is not, the
miss run is at the ramp itself (closer to the width: a stricter test); a written width
below the ramp fails. The Q load is the characterizer's (harness/constraints.py SPEC: a
kit inv_1 input plus 2 fF), the condition the tables state.
A waveform file that is missing, empty, ragged or not numbers, or ends early, is a
CheckError naming it (exit 2); so is a Q that is not at D's old level before the
capturing edge, or a stable run that does not capture.
Exit 0 when every check passes, 1 when one fails, 2 on bad input, 3 nokit.
"""
import math
import sys
from pathlib import Path

import numpy as np

from common import kit
from common.kit import main_guard
from common.paths import cell_build
from harness import constraints, netlists
from signoff import ff_check
from signoff import spicebench as sb
from signoff.points import AXIS, axis_point
from views import libread

CAPTURE_PS, MISS_PS = 5.0, 20.0   # ps past and short of the Liberty value
PUSHOUT = 0.10                    # Clk-to-Q within 10 % of its stable value
SETTLED = 0.10                    # Q within 10 % of VDD of its rail
FLOOR_PS = 0.5                    # a width this close to the ramp is the floor
Q_LOAD_CELL, Q_LOAD_FF = constraints.SPEC.q_load_cell, constraints.SPEC.q_load_ff
# The step control: the truncation error held to TRTOL and RELTOL (ngspice's defaults 7 and
# 1e-3), so that steps are fine where edges are and long between them (none longer than
# TMAX). Measured on the C2MOS flip-flop at tt against 1 ps steps (the bench's former setting
# was 1 ps, or the CLK ramp / 400 at a slow clock): every stable and +5 ps Clk-to-Q within
# 0.06 ps, every verdict the same, at 0.15 x their CPU.
TRTOL, RELTOL = 0.3, 3e-6
TMAX = 0.2                        # ns
T1 = 0.3                          # ns: the loading clock edge (50 %)
D_RAMP = 0.03                     # ns, D's 0-100 % ramp
PULSES = {"high": "rise_constraint", "low": "fall_constraint"}
EDGES = ("rise", "fall")          # Q's edge at the capturing clock edge


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- waveforms

def ramp(slew):
    """0-100 % time of a linear ramp with this 20-80 % time."""
    return slew / 0.6


def settle(r):
    """ns the clock stays at a level where nothing is being tested (Q has long settled)."""
    return 2.0 + r


def wave(edges, start, r, vdd):
    """PWL text of a 0/1 wave: start level, then (50 % time, level) edges, ramps of r
    centred on them (a ramp that starts where the last ends shares its point)."""
    pts, lvl = [(0.0, start)], start
    for t, v in edges:
        if t - r / 2 > pts[-1][0] + 1e-7:
            pts.append((t - r / 2, lvl))
        pts.append((t + r / 2, v))
        lvl = v
    return "[ " + " ".join(f"{t:.6f}n {v * vdd:.4f}" for t, v in pts) + " ]"


def plan(pulse, width, r):
    """Clock and D edges (50 % times, ns) of one run, its capturing edge and its end:
    high: the clock low long before the capture, high for `width` after it; low: D
    moves while the clock is high, the clock low for `width` before the capture.
    D goes from its old level to the new one (the new level is the caller's)."""
    s = settle(r)
    if pulse == "high":
        t_cap = T1 + 2 * s
        clock = [(T1, 1), (T1 + s, 0), (t_cap, 1), (t_cap + width, 0)]
        t_d = T1 + 1.5 * s
        end = t_cap + width + s
    else:
        t_cap = T1 + s + width
        clock = [(T1, 1), (T1 + s, 0), (t_cap, 1)]
        t_d = T1 + s / 2
        end = t_cap + s
    # the end as the deck writes it (4 decimals), so that the file is read to it
    return dict(clock=clock, t_d=t_d, t_cap=t_cap, end=math.ceil(end * 1e4) / 1e4)


# ---------------------------------------------------------------- the bench

def capture_width(w, r):
    """The +5 ps run's width; None where it is narrower than the ramp r (no full pulse)."""
    return w + CAPTURE_PS * 1e-3 if w + CAPTURE_PS * 1e-3 >= r else None


def miss_width(w, r):
    """The -20 ps run's width: the width - 20 ps, or the ramp r where that is narrower;
    None where the width is the ramp (within FLOOR_PS: no narrower full pulse)."""
    return max(w - MISS_PS * 1e-3, r) if w - r > FLOOR_PS * 1e-3 else None


def runs_of(values, slews, keep=None):
    """Every run: (name, slew, pulse, Q edge, width ns), with its row's role in the name.
    values: {pulse: [width per slew]}; keep: the slew indexes run (None: all)."""
    runs = []
    for i, slew in enumerate(slews):
        if keep is not None and i not in keep:
            continue
        r = ramp(slew)
        for e in EDGES:
            runs.append((f"s{i}_stable_{e}", slew, "high", e, settle(r)))
        for pulse in PULSES:
            for role, width in (("capture", capture_width), ("miss", miss_width)):
                w = width(values[pulse][i], r)
                if w is not None:
                    runs += [(f"s{i}_{pulse}_{role}_{e}", slew, pulse, e, w) for e in EDGES]
    return runs


def deck(netlist, cell, pins, kitcells, corner, runs):
    section, vdd, temp = sb.CORNERS[corner]
    L = [f"* independent min_pulse_width check: {cell} {corner}",
         kit.spice_section(section).rstrip(), f".temp {temp}",
         f".include {Path(kitcells).resolve()}", f".include {Path(netlist).resolve()}",
         f"Vpw vpw 0 {vdd}", "Vck ck 0 pwl(0 0 1n 0)", "Vdin din 0 pwl(0 0 1n 0)",
         sb.instance_line(netlist, cell, "DUT", {pins["CLK"]: "ck", pins["D"]: "din",
                                                 pins["Q"]: "qo"}, supply="vpw"),
         sb.instance_line(kitcells, Q_LOAD_CELL, "LQ", {"A": "qo", "Y": "lq"}, supply="vpw"),
         f"Cqo qo 0 {Q_LOAD_FF}f", ".control", "set wr_singlescale", "set wr_vecnames",
         f"option trtol={TRTOL:g} reltol={RELTOL:g}"]
    for name, slew, pulse, e, w in runs:
        r, p = ramp(slew), plan(pulse, w, ramp(slew))
        new = 1 if e == "rise" else 0
        L += [f"alter @vck[pwl] = {wave(p['clock'], 0, r, vdd)}",
              f"alter @vdin[pwl] = {wave([(p['t_d'], new)], 1 - new, D_RAMP, vdd)}",
              f"tran {TMAX}n {p['end']:.4f}n 0 {TMAX}n",
              f"wrdata {name}.txt v(ck) v(qo)", "destroy all"]
    return "\n".join(L + [".endc", ".end"]) + "\n"


def read_wave(path, end):
    """(time ns, clock V, Q V) of a wrdata file; a CheckError naming the file where it is
    missing, empty, ragged, not numbers, not rising in time or ends before `end` (ns)."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines or [n.lower() for n in lines[0].split()] != ["time", "v(ck)", "v(qo)"]:
        raise CheckError(f"{path}:1: not the columns time v(ck) v(qo)")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise CheckError(f"{path}:{n}: not a number in {line.strip()[:60]!r}") from None
        if len(row) != 3 or not all(map(math.isfinite, row)):
            raise CheckError(f"{path}:{n}: not three finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise CheckError(f"{path}: {len(rows)} time points")
    a = np.array(rows)
    if a[0, 0] != 0 or np.any(np.diff(a[:, 0]) <= 0):
        raise CheckError(f"{path}: time does not rise from 0")
    if a[-1, 0] * 1e9 < end * (1 - 1e-6):
        raise CheckError(f"{path}:{len(lines)}: ends at {a[-1, 0] * 1e9:.4f} ns, before "
                         f"{end:.4f} ns")
    return a[:, 0] * 1e9, a[:, 1], a[:, 2]


def crossings(t, v, level):
    """[(time, +1 rising / -1 falling)] of every crossing of level, linear between points."""
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    return [(t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i]),
             1 if v[i + 1] > v[i] else -1) for i in k]


def figures(wave_, plan_, new, vdd):
    """{"cq": Clk-to-Q ns or None, "back": Q crossed back, "qend": V, "qpre": V} of one run:
    the capturing clock crossing is the clock's rising crossing nearest its 50 % time."""
    t, ck, q = wave_
    ups = [x for x, d in crossings(t, ck, vdd / 2) if d > 0]
    if not ups:
        raise CheckError("the clock never rose through VDD/2")
    tclk = min(ups, key=lambda x: abs(x - plan_["t_cap"]))
    qx = [(x, d) for x, d in crossings(t, q, vdd / 2) if x > plan_["t_d"]]
    want = 1 if new else -1
    first = next((k for k, (_, d) in enumerate(qx) if d == want), None)
    cq = qx[first][0] - tclk if first is not None else None
    back = first is not None and any(d != want for _, d in qx[first + 1:])
    k = np.searchsorted(t, plan_["t_cap"] - 0.6 * (plan_["t_cap"] - plan_["t_d"]))
    return {"cq": cq, "back": back, "qend": float(q[-1]), "qpre": float(q[k])}


def captured(f, new, stable, vdd):
    """Q took and kept its new level within PUSHOUT of the stable Clk-to-Q."""
    return (f["cq"] is not None and not f["back"]
            and abs(f["qend"] - new * vdd) <= SETTLED * vdd
            and f["cq"] <= (1 + PUSHOUT) * stable)


# ---------------------------------------------------------------- the check

def liberty_widths(lib, desc):
    """(corner, slews, {pulse: [width per slew]}) of the clock pin's min_pulse_width group."""
    cell = libread.cell(lib, desc.name)
    t = libread.timing(cell, desc.clock, desc.clock, "min_pulse_width")
    values, slews = {}, None
    for pulse, kind in PULSES.items():
        i1, i2, v = libread.lut(t, kind)
        if i2 is not None or slews not in (None, i1):
            raise libread.LibertyError(f"{kind} of min_pulse_width: not one table over the "
                                       f"CLK transition shared by both pulses")
        slews, values[pulse] = i1, v[0]
    return libread.corner(lib), slews, values


def simulate(lib, netlist, desc, folder, points=AXIS):
    """The bench at the CLK slews `points` names (signoff/points.py AXIS: first, middle,
    last of the table's three: all of them by default; fewer for a test of a planted
    fault); returns (corner, slews, values, runs, {run name: figures})."""
    try:
        library = libread.load(lib)
        corner, slews, values = liberty_widths(library, desc)
        limit = ff_check.limit_of(library, libread.cell(library, desc.name), desc.clock)
    except ValueError as e:
        raise CheckError(f"{lib}: {e}")
    keep = {slews.index(axis_point(slews, limit, w)) for w in points}
    vdd = sb.CORNERS[corner][1]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = netlists.write_kit_subckts([Q_LOAD_CELL], folder / "load.spice")
    runs = runs_of(values, slews, keep)
    for name, *_ in runs:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    pins = {"CLK": desc.clock, "D": desc.data_pin, "Q": desc.outputs[0]}
    sb.run_deck(folder, deck(netlist, desc.name, pins, kitcells, corner, runs), name="mpw")
    got = {}
    for name, slew, pulse, e, w in runs:
        p = plan(pulse, w, ramp(slew))
        try:
            got[name] = figures(read_wave(folder / f"{name}.txt", p["end"]), p, e == "rise", vdd)
        except CheckError as err:
            raise CheckError(f"{corner}: run {name}: {err}") from None
    return corner, slews, values, runs, got


def nan_if_none(x):
    return math.nan if x is None else x


def figures_of(got, corner, vdd):
    """got[name], once Q is seen at D's old level before the capturing edge."""
    def fig(name):
        if name not in got:
            raise CheckError(f"{corner}: run {name}: no figures")
        f, new = got[name], name.endswith("_rise")
        if abs(f["qpre"] - (1 - new) * vdd) > SETTLED * vdd:
            raise CheckError(f"{corner}: run {name}: Q is not D's old level before the "
                             f"capturing edge ({f['qpre']:.3f} V): is this a rising-edge "
                             f"D flip-flop?")
        return f
    return fig


def stable_of(fig, corner, i, slew, vdd):
    """{Q edge: stable Clk-to-Q (ns)} at slew index i; a run that did not capture is a
    CheckError."""
    stable = {}
    for e in EDGES:
        f, new = fig(f"s{i}_stable_{e}"), e == "rise"
        if f["cq"] is None or f["back"] or abs(f["qend"] - new * vdd) > SETTLED * vdd:
            raise CheckError(f"{corner}: Q does not follow D ({e}) with wide pulses at "
                             f"CLK slew {slew:g} ns")
        stable[e] = f["cq"]
    return stable


def capture_row(at, fs, stable, vdd, w, r):
    """+5 ps: both Q edges captured (fs: their figures; None: no full pulse to run)."""
    if fs is None:
        return dict(check=f"{at} +5 ps: narrower than the CLK ramp {r * 1e3:.1f} ps",
                    measured=w, reference=r, limit="a full pulse", ok=False)
    lim = {e: (1 + PUSHOUT) * stable[e] for e in EDGES}
    ok = all(captured(fs[e], e == "rise", stable[e], vdd) for e in EDGES)
    e = max(EDGES, key=lambda x: (fs[x]["cq"] or math.inf) / lim[x])     # the one nearer failing
    return dict(check=f"{at} +5 ps: Q rise and fall capture (Clk-to-Q of Q {e}, ns)",
                measured=nan_if_none(fs[e]["cq"]), reference=stable[e],
                limit=f"both capture, at most {lim[e]:.4f}", ok=ok)


def miss_row(at, fs, stable, vdd, w, r):
    """-20 ps (or at the ramp): one Q edge fails or pushes out (fs: their figures; None:
    the width is the ramp, no narrower full pulse)."""
    if fs is None:
        return dict(check=f"{at}: the CLK ramp, no narrower full pulse (ns)", measured=w,
                    reference=r, limit=f"within {FLOOR_PS:g} ps of the ramp",
                    ok=abs(w - r) <= FLOOR_PS * 1e-3)
    lim = {e: (1 + PUSHOUT) * stable[e] for e in EDGES}
    # Q was at its old level before the edge in every run (figures_of): a run without a
    # crossing to the new level is one that failed
    failed = [e for e in EDGES if not captured(fs[e], e == "rise", stable[e], vdd)]
    e = failed[0] if failed else max(EDGES, key=lambda x: fs[x]["cq"] / lim[x])
    return dict(check=f"{at} {(miss_width(w, r) - w) * 1e3:+.1f} ps: Q rise or fall fails or "
                      f"pushes out (Clk-to-Q of Q {e}, ns)",
                measured=nan_if_none(fs[e]["cq"]), reference=stable[e],
                limit=f"fails or above {lim[e]:.4f}", ok=bool(failed))


def rows(corner, slews, values, runs, got, vdd):
    """Check rows (ns) from the Liberty widths and the re-simulated figures: per slew
    run and pulse, the +5 ps row and the -20 ps (or floor) row."""
    names = {n for n, *_ in runs}
    ran = {int(n[1:n.index("_")]) for n in names}
    fig = figures_of(got, corner, vdd)
    out = []
    for i, slew in enumerate(slews):
        if i not in ran:
            continue
        r, stable = ramp(slew), stable_of(fig, corner, i, slew, vdd)
        for pulse, kind in PULSES.items():
            w = values[pulse][i]
            at = (f"{corner}: min_pulse_width {pulse} ({kind}) {w * 1e3:.1f} ps at CLK slew "
                  f"{slew:g} ns")
            for role, row in (("capture", capture_row), ("miss", miss_row)):
                run = {e: f"s{i}_{pulse}_{role}_{e}" for e in EDGES}
                fs = {e: fig(n) for e, n in run.items()} if run["rise"] in names else None
                out.append(row(at, fs, stable, vdd, w, r))
    return out


def check(lib, netlist, desc, folder=None, points=AXIS):
    """Return (ok, rows); points: the CLK slews checked (AXIS names; all by default)."""
    corner, slews, values, runs, got = simulate(
        lib, netlist, desc, folder or cell_build(desc.name) / "mpw_check", points)
    rs = rows(corner, slews, values, runs, got, sb.CORNERS[corner][1])
    return all(r["ok"] for r in rs), rs


text = ff_check.text      # one line per row, as the setup/hold bench prints its own


@main_guard
def main(argv=None):
    return ff_check.bench_main("mpw_check", check, CheckError, argv, __doc__.splitlines()[0])

if __name__ == "__main__":
    sys.exit(main())
