"""An independent re-simulation of a flip-flop's Liberty setup, hold and CLK->Q.

    python3 -m signoff.ff_check LIB NETLIST CELL [--desc FILE]

It shares no measurement code with the characterizers (harness/constraints.py
for setup and hold, views/liberty.py for CLK->Q) nor with the harness: no sweep
and no search, each offset fixed from the Liberty value, its own waveforms and
timeline, ngspice's trig/targ measures. At the
corner the file names (its default_operating_conditions), on the extracted
netlist:

  setup: at the fixed points of every setup table (signoff/points.py: the four
         corners and the middle of CLK transition x D transition, within the
         clock's and D's max_transition; 0.01, 0.5 and 1.5 ns on each axis as the
         file writes them, the CLK axis 0.01, 0.25 and 0.5 ns for a flip-flop whose
         description states max_clock_transition 0.5 ns), for D rising and D
         falling, D's edge comes
           setup + 5 ps before the clock: Q must capture it with Clk-to-Q within
                          10 % of the stable value;
           setup - 20 ps: Q must fail to capture it, or push out past 10 %;
  hold:  the same at the hold tables' points, with D's trailing edge hold + 5 ps
         and hold - 20 ps after the clock (Q must keep, or lose, the level D had
         at the clock);
  CLK->Q: cell_rise and cell_fall at the middle point of the rising_edge tables
         (an ideal CLK ramp of that slew, a capacitor of that load): within 5 %
         or 2 ps of the table.
The stable value is Clk-to-Q with D settled long before the clock and kept long
after, at the point's slews. Every point's runs share one session; the CLK->Q runs
another. Q is "captured" when it ends within 10 % of VDD of its new rail. The
Q load of the setup and hold bench is the characterizer's (harness/constraints.py
SPEC: a kit inv_1 input plus 2 fF; the Liberty file's header states it). Only its
ramps, timeline and measures are its own.
A run or measure missing from ngspice's log, a measure line that is not a number,
or a final Q level that failed is a bench error naming the run (exit 2): only a
Clk-to-Q measure that ngspice reports as failed reads as "Q did not cross".
Exit 0 when every check passes, 1 when one fails, 2 on bad input, 3 nokit.
"""
import argparse
import sys
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.paths import cell_build
from common.run import ToolError
from harness import constraints, netlists
from signoff import spicebench as sb
from signoff.points import POINTS, table_points
from views import libread

CAPTURE_PS, MISS_PS = 5.0, 20.0   # ps past and short of the Liberty value
PUSHOUT = 0.10                    # Clk-to-Q within 10 % of its stable value
SETTLED = 0.10                    # Q within 10 % of VDD of its rail
CLKQ_REL, CLKQ_ABS = 0.05, 0.002  # CLK->Q: within 5 % or 2 ps (ns)
# the Q load of the setup and hold bench: the characterizer's, which defines the tables
Q_LOAD_CELL, Q_LOAD_FF = constraints.SPEC.q_load_cell, constraints.SPEC.q_load_ff
# The step control: the truncation error held to TRTOL and RELTOL (ngspice's defaults 7 and
# 1e-3), so that steps are fine where edges are and long between them (none longer than
# TMAX). Measured on the C2MOS flip-flop at tt, every point, against TRTOL 0.1 and RELTOL
# 1e-6: the Clk-to-Q of every stable, +5 ps and CLK->Q run within 0.26 ps (the -20 ps runs'
# are pushed out, where a step moves them more), at 0.53 x its CPU; that one within 0.26 ps
# of 1 ps steps (the bench's former setting) at 0.17 x their CPU; every verdict the same.
TRTOL, RELTOL = 0.3, 3e-6
TMAX = 0.2                        # ns
T1 = 0.2                          # ns: the loading clock pulse starts
EDGES = ("rise", "fall")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- gates

def capture_gate(check, cq, qend, stable, new_level, vdd):
    """Q ended at its new rail and Clk-to-Q is within PUSHOUT of the stable value."""
    captured = cq is not None and qend is not None and abs(qend - new_level * vdd) <= SETTLED * vdd
    limit = (1 + PUSHOUT) * stable
    return dict(check=check, measured=cq if cq is not None else float("nan"), reference=stable,
                limit=f"captures, at most {limit:.4f}", ok=captured and cq <= limit)


def miss_gate(check, cq, qend, stable, new_level, vdd):
    """The opposite: Q did not capture, or its Clk-to-Q is pushed out past PUSHOUT.
    cq None (the measure failed: Q never crossed VDD/2 after D moved) is a miss only
    where Q also ended away from its new rail: Q at the new level with no crossing
    after D moved started there, and the run decided nothing."""
    row = capture_gate(check, cq, qend, stable, new_level, vdd)
    undecided = cq is None and qend is not None and abs(qend - new_level * vdd) <= SETTLED * vdd
    return dict(row, limit=f"fails or above {(1 + PUSHOUT) * stable:.4f}"
                + ("; Q was at its new level with no crossing: undecided" if undecided else ""),
                ok=not row["ok"] and not undecided)


def clkq_gate(check, measured, table):
    tol = max(CLKQ_REL * abs(table), CLKQ_ABS)
    return dict(check=check, measured=measured if measured is not None else float("nan"),
                reference=table, limit=f"within {tol:.4g}",
                ok=measured is not None and abs(measured - table) <= tol)


def measures(got, corner, run, names):
    """The named measures of one run (None where ngspice says the measure failed); a
    run or measure the log does not hold, or a final Q level that is not a number,
    is a CheckError naming the run: a lost measure never reads as a miss."""
    if run not in got:
        raise CheckError(f"{corner}: run {run}: not in the ngspice log")
    missing = [n for n in names if n not in got[run]]
    if missing:
        raise CheckError(f"{corner}: run {run}: no {', '.join(missing)} measure")
    if "qend" in names and got[run]["qend"] is None:
        raise CheckError(f"{corner}: run {run}: no final Q level (qend failed)")
    return [got[run][n] for n in names]


# ---------------------------------------------------------------- waveforms

def ramp(slew):
    """0-100 % time of a linear ramp with this 20-80 % time."""
    return slew / 0.6


def pwl(edges, start, r, vdd):
    """PWL text of a 0/1 wave: start level, then (50 % time, level) edges of ramp r."""
    pts, lvl = [(0.0, start)], start
    for t, v in edges:
        pts += [(t - r / 2, lvl), (t + r / 2, v)]
        lvl = v
    return "[ " + " ".join(f"{t:.6f}n {v * vdd:.4f}" for t, v in pts) + " ]"


def frame(rc, rd):
    """Times (ns) of one run: the loading pulse, D's earliest edge, the capturing
    clock edge (50 %) and the end."""
    w = 2.0 + rc
    t_d0 = T1 + w + rc + 1.0
    t_cap = t_d0 + rd + 3.0
    return dict(t_fall=T1 + rc / 2 + w, t_d0=t_d0, t_cap=t_cap, t_end=t_cap + rd + 4.0)


def clock(f, rc, vdd):
    return pwl([(T1 + rc / 2, 1), (f["t_fall"], 0), (f["t_cap"], 1)], 0, rc, vdd)


def data(f, rd, dold, lead, trail, vdd):
    """D: dold, its new level `lead` ns before the capturing edge, back to dold
    `trail` ns after it (None: never)."""
    edges = [(f["t_cap"] - lead, 1 - dold)]
    if trail is not None:
        edges.append((f["t_cap"] + trail, dold))
    return pwl(edges, dold, rd, vdd)


# ---------------------------------------------------------------- benches

def constraint_runs(group, tag=""):
    """The frame and (name, dold, lead, trail) of every run of a point group (see data()):
    its stable runs and, per table it holds (kind and D edge), the +5 ps and -20 ps runs;
    names led by tag."""
    f = frame(ramp(group["clk"]), ramp(group["d"]))
    settled = f["t_cap"] - f["t_d0"]          # D's earliest edge: settled long before
    runs = [(f"{tag}stable_{e}", 0 if e == "rise" else 1, settled, None) for e in EDGES]
    for kind, e in group["tables"]:
        v = group["values"][(kind, e)]
        if kind == "setup":
            dold = 0 if e == "rise" else 1    # setup: D makes its e edge before the clock
            runs += [(f"{tag}setup_{e}_capture", dold, v + CAPTURE_PS * 1e-3, None),
                     (f"{tag}setup_{e}_miss", dold, v - MISS_PS * 1e-3, None)]
        else:
            dold = 1 if e == "rise" else 0    # hold: D's trailing e edge after the clock
            runs += [(f"{tag}hold_{e}_capture", dold, settled, v + CAPTURE_PS * 1e-3),
                     (f"{tag}hold_{e}_miss", dold, settled, v - MISS_PS * 1e-3)]
    return f, runs


def control(f, rc, rd, vdd, dold, lead, trail):
    """The run's .control lines before its measures: the sources and the transient."""
    return [f"alter @vc[pwl] = {clock(f, rc, vdd)}",
            f"alter @vdd_in[pwl] = {data(f, rd, dold, lead, trail, vdd)}",
            f"option trtol={TRTOL:g} reltol={RELTOL:g}",
            f"tran {TMAX}n {f['t_end']:.4f}n 0 {TMAX}n"]


def constraint_deck(netlist, cell, pins, kitcells, corner, groups):
    """Every point group's runs in one session; returns the deck and the runs' names."""
    section, vdd, temp = sb.CORNERS[corner]
    vh = vdd / 2
    L = [f"* independent setup/hold check: {cell} {corner}", kit.spice_section(section).rstrip(),
         f".temp {temp}",
         f".include {Path(kitcells).resolve()}", f".include {Path(netlist).resolve()}",
         f"Vp vp 0 {vdd}", "Vc c 0 pwl(0 0 1n 0)", "Vdd_in dd 0 pwl(0 0 1n 0)",
         sb.instance_line(netlist, cell, "DUT", {pins["CLK"]: "c", pins["D"]: "dd",
                                                 pins["Q"]: "qq"}, supply="vp"),
         sb.instance_line(kitcells, Q_LOAD_CELL, "LD", {"A": "qq", "Y": "ld"}, supply="vp"),
         f"Cq qq 0 {Q_LOAD_FF}f", ".control"]
    names = []
    for n, g in enumerate(groups):
        rc, rd = ramp(g["clk"]), ramp(g["d"])
        f, runs = constraint_runs(g, f"g{n}_")
        for name, dold, lead, trail in runs:
            qdir = "fall" if dold else "rise"     # Q takes D's new level, 1 - dold, at the clock
            L += control(f, rc, rd, vdd, dold, lead, trail) + [
                f"echo @@RUN {name}",
                f"meas tran cq trig v(c) val={vh} rise=2 targ v(qq) val={vh} {qdir}=1 "
                f"td={f['t_d0']:.4f}n",
                f"meas tran qend find v(qq) at={f['t_end'] - 0.1:.4f}n",
                "destroy all"]
            names.append(name)
    return "\n".join(L + [".endc", ".end"]) + "\n", names


def clkq_deck(netlist, cell, pins, corner, slew, load):
    """Q rising and Q falling behind an ideal CLK ramp of `slew`, into `load` pF."""
    section, vdd, temp = sb.CORNERS[corner]
    rc = ramp(slew)
    f = frame(rc, ramp(0.05))
    vh = vdd / 2
    L = [f"* independent CLK->Q check: {cell} {corner}", kit.spice_section(section).rstrip(),
         f".temp {temp}", f".include {Path(netlist).resolve()}",
         f"Vp vp 0 {vdd}", "Vc c 0 pwl(0 0 1n 0)", "Vdd_in dd 0 pwl(0 0 1n 0)",
         sb.instance_line(netlist, cell, "DUT", {pins["CLK"]: "c", pins["D"]: "dd",
                                                 pins["Q"]: "qq"}, supply="vp"),
         f"Cq qq 0 {load}p", ".control"]
    for e in EDGES:
        dold = 0 if e == "rise" else 1
        L += control(f, rc, ramp(0.05), vdd, dold, f["t_cap"] - f["t_d0"], None) + [
            f"echo @@RUN clkq_{e}",
            f"meas tran cq trig v(c) val={vh} rise=2 targ v(qq) val={vh} {e}=1 td={f['t_d0']:.4f}n",
            "destroy all"]
    return "\n".join(L + [".endc", ".end"]) + "\n"


# ---------------------------------------------------------------- the check

def liberty_points(lib, desc, points=POINTS):
    """From the parsed Liberty: the corner, the pins, the point groups of the setup and
    hold tables and the CLK->Q middle point with its two table values (ns, pF).
    Each table (setup and hold, D rising and falling) is read at the fixed points of
    signoff/points.py (CLK transition x D transition, within the clock's and D's
    max_transition); a group is one (CLK slew, D slew) with the tables read there:
    [{"clk", "d", "points": [point], "tables": [(kind, edge)], "values": {(kind, edge): ns}}]."""
    cell = libread.cell(lib, desc.name)
    d = desc.data_pin
    q = desc.outputs[0]
    limit = {p: limit_of(lib, cell, p) for p in (desc.clock, d)}
    groups = {}
    for kind in ("setup", "hold"):
        t = libread.timing(cell, d, desc.clock, f"{kind}_rising")
        for e in EDGES:
            i1, i2, v = libread.lut(t, f"{e}_constraint")
            for pt, (i, j) in table_points(i1, i2, limit[desc.clock], limit[d], points):
                g = groups.setdefault((i1[i], i2[j]), dict(clk=i1[i], d=i2[j], points=[],
                                                           tables=[], values={}))
                if pt not in g["points"]:
                    g["points"].append(pt)
                g["tables"].append((kind, e))
                g["values"][(kind, e)] = v[i][j]
    t = libread.timing(cell, q, desc.clock, "rising_edge")
    clkq = {}
    for e in EDGES:
        i1, i2, v = libread.lut(t, f"cell_{e}")
        i, j = len(i1) // 2, len(i2) // 2
        clkq[e] = (i1[i], i2[j], v[i][j])
    return libread.corner(lib), {"CLK": desc.clock, "D": d, "Q": q}, list(groups.values()), clkq


def limit_of(lib, cell, pin):
    """A pin's max_transition, else the file's default_max_transition."""
    got = libread.num(libread.pin(cell, pin), "max_transition")
    return libread.num(lib, "default_max_transition") if got is None else got


def simulate(lib, netlist, desc, folder, points=POINTS):
    """Both benches; returns (corner, groups, clkq, {run: {cq, qend}})."""
    try:
        corner, pins, groups, clkq = liberty_points(libread.load(lib), desc, points)
    except ValueError as e:
        raise CheckError(f"{lib}: {e}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = netlists.write_kit_subckts([Q_LOAD_CELL], folder / "load.spice")
    deck, _ = constraint_deck(netlist, desc.name, pins, kitcells, corner, groups)
    got = sb.parse_blocks(sb.run_deck(folder, deck, name="constraints"), ("cq", "qend"),
                          folder / "constraints.log")
    slew, load, _ = clkq["rise"]
    got.update(sb.parse_blocks(sb.run_deck(folder, clkq_deck(netlist, desc.name, pins, corner,
                                                             slew, load), name="clkq"),
                               ("cq",), folder / "clkq.log"))
    ns = {k: {m: (v * 1e9 if v is not None and m == "cq" else v) for m, v in ms.items()}
          for k, ms in got.items()}
    return corner, groups, clkq, ns


def rows(corner, groups, clkq, got, vdd):
    """Check rows (ns) from the Liberty values and the re-simulated measures: per point
    group, per table it holds, the +5 ps and -20 ps rows; then CLK->Q."""
    out = []
    for n, g in enumerate(groups):
        at = f"CLK slew {g['clk']:g} ns, D slew {g['d']:g} ns"
        for kind, e in g["tables"]:
            new = (1 if e == "rise" else 0) if kind == "setup" else (0 if e == "rise" else 1)
            stable, _ = measures(got, corner, f"g{n}_stable_{'rise' if new else 'fall'}",
                                 ("cq", "qend"))
            if stable is None:
                raise CheckError(f"{corner}: Q did not follow D with a long setup "
                                 f"({'rise' if new else 'fall'}, {at})")
            v = g["values"][(kind, e)]
            for tag, gate, ps in (("capture", capture_gate, +CAPTURE_PS),
                                  ("miss", miss_gate, -MISS_PS)):
                cq, qend = measures(got, corner, f"g{n}_{kind}_{e}_{tag}", ("cq", "qend"))
                word = "captures" if tag == "capture" else "fails or pushes out"
                out.append(gate(f"{corner}: {kind} D {e} {v * 1e3:.1f} ps {ps:+.0f} ps ({at}): "
                                f"Q {word} (Clk-to-Q, ns)", cq, qend, stable, new, vdd))
    for e in EDGES:
        slew, load, table = clkq[e]
        out.append(clkq_gate(f"{corner}: CLK->Q cell_{e} at slew {slew:g} ns, load {load:g} pF (ns)",
                             measures(got, corner, f"clkq_{e}", ("cq",))[0], table))
    return out


def check(lib, netlist, desc, folder=None, points=POINTS):
    """Return (ok, rows); points: the tables' points checked (all of POINTS by default;
    fewer for a test of a planted fault)."""
    corner, groups, clkq, got = simulate(
        lib, netlist, desc, folder or cell_build(desc.name) / "ff_check", points)
    rs = rows(corner, groups, clkq, got, sb.CORNERS[corner][1])
    return all(r["ok"] for r in rs), rs


def text(rs):
    """Check rows, a line each (signoff/crosscheck.py prints its rows with it too)."""
    return "\n".join(f"{'ok  ' if r['ok'] else 'FAIL'} {r['check']}: {r['measured']:.5g} "
                     f"(reference {r['reference']:.5g}; {r['limit']})" for r in rs)


def bench_main(prog, check_fn, error, argv=None, about=None):
    """The command line of a flip-flop bench (this one, signoff/mpw_check.py): LIB NETLIST
    CELL [--desc FILE]; check_fn(lib, netlist, desc, folder) -> (ok, rows); error: the
    bench's own CheckError. Exit 0 pass, 1 fail, 2 bad input or a failed bench."""
    ap = argparse.ArgumentParser(prog=prog, description=about)
    ap.add_argument("lib")
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    a = ap.parse_args(argv)
    kit.kit_root()
    desc = description.load_or_exit(a.cell, a.desc, prog)
    if desc.clock is None:
        print(f"{prog}: {a.cell} has no clock: not a flip-flop", file=sys.stderr)
        return 2
    try:
        folder = cell_build(desc.name) / f"{prog}_{Path(a.lib).stem}"
        ok, rs = check_fn(a.lib, a.netlist, desc, folder)
    except (error, sb.BenchError, ToolError) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 2
    print(text(rs))
    print(f"{prog}:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


@main_guard
def main(argv=None):
    return bench_main("ff_check", check, CheckError, argv, __doc__.splitlines()[0])

if __name__ == "__main__":
    sys.exit(main())
