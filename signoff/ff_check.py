"""An independent re-simulation of a flip-flop's Liberty setup, hold and CLK->Q.

    python3 -m signoff.ff_check LIB NETLIST CELL [--desc FILE]

It shares no measurement code with the characterizers (harness/constraints.py
for setup and hold, views/liberty.py for CLK->Q) nor with the harness: no sweep
and no search, each offset fixed from the Liberty value, its own waveforms and
timeline, one ngspice batch run per bench, ngspice's trig/targ measures. At the
corner the file names (its default_operating_conditions), on the extracted
netlist:

  setup: at the constraint tables' middle point (CLK slew index_1[1], D slew
         index_2[1], as the file writes them: 0.5 ns and 0.5 ns; for a flip-flop
         whose description states max_clock_transition M, CLK M/2: 0.25 ns for
         M = 0.5 ns), for D rising and D falling, D's edge comes
           setup + 5 ps before the clock: Q must capture it with Clk-to-Q within
                          10 % of the stable value;
           setup - 20 ps: Q must fail to capture it, or push out past 10 %;
  hold:  the same, with D's trailing edge hold + 5 ps and hold - 20 ps after the
         clock (Q must keep, or lose, the level D had at the clock);
  CLK->Q: cell_rise and cell_fall at the middle point of the rising_edge tables
         (an ideal CLK ramp of that slew, a capacitor of that load): within 5 %
         or 2 ps of the table.
The stable value is Clk-to-Q with D settled long before the clock and kept long
after. Q is "captured" when it ends within 10 % of VDD of its new rail. The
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
from views import libread

CAPTURE_PS, MISS_PS = 5.0, 20.0   # ps past and short of the Liberty value
PUSHOUT = 0.10                    # Clk-to-Q within 10 % of its stable value
SETTLED = 0.10                    # Q within 10 % of VDD of its rail
CLKQ_REL, CLKQ_ABS = 0.05, 0.002  # CLK->Q: within 5 % or 2 ps (ns)
# the Q load of the setup and hold bench: the characterizer's, which defines the tables
Q_LOAD_CELL, Q_LOAD_FF = constraints.SPEC.q_load_cell, constraints.SPEC.q_load_ff
STEP = 0.001                      # ns, the largest time step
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

def constraint_runs(values, vdd, rc, rd):
    """The frame and (name, dold, lead, trail) of every run (see data()); values:
    the Liberty setup and hold (ns) by kind and D edge."""
    f = frame(rc, rd)
    settled = f["t_cap"] - f["t_d0"]          # D's earliest edge: settled long before
    runs = [(f"stable_{e}", 0 if e == "rise" else 1, settled, None) for e in EDGES]
    for e in EDGES:
        s = values["setup"][e]
        dold = 0 if e == "rise" else 1        # setup: D makes its e edge before the clock
        runs += [(f"setup_{e}_capture", dold, s + CAPTURE_PS * 1e-3, None),
                 (f"setup_{e}_miss", dold, s - MISS_PS * 1e-3, None)]
        h = values["hold"][e]
        dold = 1 if e == "rise" else 0        # hold: D's trailing e edge after the clock
        runs += [(f"hold_{e}_capture", dold, settled, h + CAPTURE_PS * 1e-3),
                 (f"hold_{e}_miss", dold, settled, h - MISS_PS * 1e-3)]
    return f, runs


def constraint_deck(netlist, cell, pins, kitcells, corner, values, clk_slew, d_slew):
    section, vdd, temp = sb.CORNERS[corner]
    rc, rd = ramp(clk_slew), ramp(d_slew)
    f, runs = constraint_runs(values, vdd, rc, rd)
    vh = vdd / 2
    L = [f"* independent setup/hold check: {cell} {corner}",
         f".lib {kit.spice_lib()} {section}", f".temp {temp}",
         f".include {Path(kitcells).resolve()}", f".include {Path(netlist).resolve()}",
         f"Vp vp 0 {vdd}", "Vc c 0 pwl(0 0 1n 0)", "Vdd_in dd 0 pwl(0 0 1n 0)",
         sb.instance_line(netlist, cell, "DUT", {pins["CLK"]: "c", pins["D"]: "dd",
                                                 pins["Q"]: "qq"}, supply="vp"),
         sb.instance_line(kitcells, Q_LOAD_CELL, "LD", {"A": "qq", "Y": "ld"}, supply="vp"),
         f"Cq qq 0 {Q_LOAD_FF}f", ".control"]
    for name, dold, lead, trail in runs:
        qdir = "fall" if dold else "rise"     # Q takes D's new level, 1 - dold, at the clock
        L += [f"alter @vc[pwl] = {clock(f, rc, vdd)}",
              f"alter @vdd_in[pwl] = {data(f, rd, dold, lead, trail, vdd)}",
              f"tran {STEP}n {f['t_end']:.4f}n 0 {STEP}n",
              f"echo @@RUN {name}",
              f"meas tran cq trig v(c) val={vh} rise=2 targ v(qq) val={vh} {qdir}=1 "
              f"td={f['t_d0']:.4f}n",
              f"meas tran qend find v(qq) at={f['t_end'] - 0.1:.4f}n",
              "destroy all"]
    return "\n".join(L + [".endc", ".end"]) + "\n", runs


def clkq_deck(netlist, cell, pins, corner, slew, load):
    """Q rising and Q falling behind an ideal CLK ramp of `slew`, into `load` pF."""
    section, vdd, temp = sb.CORNERS[corner]
    rc = ramp(slew)
    f = frame(rc, ramp(0.05))
    vh = vdd / 2
    L = [f"* independent CLK->Q check: {cell} {corner}",
         f".lib {kit.spice_lib()} {section}", f".temp {temp}",
         f".include {Path(netlist).resolve()}",
         f"Vp vp 0 {vdd}", "Vc c 0 pwl(0 0 1n 0)", "Vdd_in dd 0 pwl(0 0 1n 0)",
         sb.instance_line(netlist, cell, "DUT", {pins["CLK"]: "c", pins["D"]: "dd",
                                                 pins["Q"]: "qq"}, supply="vp"),
         f"Cq qq 0 {load}p", ".control"]
    for e in EDGES:
        dold = 0 if e == "rise" else 1
        L += [f"alter @vc[pwl] = {clock(f, rc, vdd)}",
              f"alter @vdd_in[pwl] = {data(f, ramp(0.05), dold, f['t_cap'] - f['t_d0'], None, vdd)}",
              f"tran {STEP}n {f['t_end']:.4f}n 0 {STEP}n",
              f"echo @@RUN clkq_{e}",
              f"meas tran cq trig v(c) val={vh} rise=2 targ v(qq) val={vh} {e}=1 td={f['t_d0']:.4f}n",
              "destroy all"]
    return "\n".join(L + [".endc", ".end"]) + "\n"


# ---------------------------------------------------------------- the check

def liberty_points(lib, desc):
    """From the parsed Liberty: the corner, the constraint middle point with its setup
    and hold values, and the CLK->Q middle point with its two table values (ns, pF)."""
    cell = libread.cell(lib, desc.name)
    d = desc.data_pin
    q = desc.outputs[0]
    values, slews = {}, None
    for kind in ("setup", "hold"):
        t = libread.timing(cell, d, desc.clock, f"{kind}_rising")
        values[kind] = {}
        for e in EDGES:
            i1, i2, v = libread.lut(t, f"{e}_constraint")
            i, j = len(i1) // 2, len(i2) // 2
            slews = (i1[i], i2[j])
            values[kind][e] = v[i][j]
    t = libread.timing(cell, q, desc.clock, "rising_edge")
    clkq = {}
    for e in EDGES:
        i1, i2, v = libread.lut(t, f"cell_{e}")
        i, j = len(i1) // 2, len(i2) // 2
        clkq[e] = (i1[i], i2[j], v[i][j])
    return libread.corner(lib), {"CLK": desc.clock, "D": d, "Q": q}, values, slews, clkq


def simulate(lib, netlist, desc, folder):
    """Both benches; returns (corner, values, slews, clkq, {run: {cq, qend}})."""
    try:
        corner, pins, values, slews, clkq = liberty_points(libread.load(lib), desc)
    except ValueError as e:
        raise CheckError(f"{lib}: {e}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = netlists.write_kit_subckts([Q_LOAD_CELL], folder / "load.spice")
    deck, _ = constraint_deck(netlist, desc.name, pins, kitcells, corner, values, *slews)
    got = sb.parse_blocks(sb.run_deck(folder, deck, name="constraints"), ("cq", "qend"),
                          folder / "constraints.log")
    slew, load, _ = clkq["rise"]
    got.update(sb.parse_blocks(sb.run_deck(folder, clkq_deck(netlist, desc.name, pins, corner,
                                                             slew, load), name="clkq"),
                               ("cq",), folder / "clkq.log"))
    ns = {k: {m: (v * 1e9 if v is not None and m == "cq" else v) for m, v in ms.items()}
          for k, ms in got.items()}
    return corner, values, slews, clkq, ns


def rows(corner, values, slews, clkq, got, vdd):
    """Check rows (ns) from the Liberty values and the re-simulated measures."""
    out = []
    at = f"CLK slew {slews[0]:g} ns, D slew {slews[1]:g} ns"
    for kind in ("setup", "hold"):
        for e in EDGES:
            new = (1 if e == "rise" else 0) if kind == "setup" else (0 if e == "rise" else 1)
            stable, _ = measures(got, corner, f"stable_{'rise' if new else 'fall'}",
                                 ("cq", "qend"))
            if stable is None:
                raise CheckError(f"{corner}: Q did not follow D with a long setup "
                                 f"({'rise' if new else 'fall'})")
            v = values[kind][e]
            for tag, gate, ps in (("capture", capture_gate, +CAPTURE_PS),
                                  ("miss", miss_gate, -MISS_PS)):
                cq, qend = measures(got, corner, f"{kind}_{e}_{tag}", ("cq", "qend"))
                word = "captures" if tag == "capture" else "fails or pushes out"
                out.append(gate(f"{corner}: {kind} D {e} {v * 1e3:.1f} ps {ps:+.0f} ps ({at}): "
                                f"Q {word} (Clk-to-Q, ns)", cq, qend, stable, new, vdd))
    for e in EDGES:
        slew, load, table = clkq[e]
        out.append(clkq_gate(f"{corner}: CLK->Q cell_{e} at slew {slew:g} ns, load {load:g} pF (ns)",
                             measures(got, corner, f"clkq_{e}", ("cq",))[0], table))
    return out


def check(lib, netlist, desc, folder=None):
    """Return (ok, rows)."""
    corner, values, slews, clkq, got = simulate(
        lib, netlist, desc, folder or cell_build(desc.name) / "ff_check")
    rs = rows(corner, values, slews, clkq, got, sb.CORNERS[corner][1])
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
