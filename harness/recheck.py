"""An independent re-simulation of the harness's headline timing figures.

It shares no measurement code with harness/timing.py and harness/sweep.py:
its own deck (waveforms written in the deck, offsets set with alterparam, its
own timeline and a 2 ps step), one ngspice batch run per result, and
ngspice's trig/targ measures instead of crossing times subtracted in Python.
Only the circuit around the DUT is the same (the result's drivers and load),
and the source offset x of each point, since that fixes the offset at the pins.

Per D edge it checks:
  - D-to-Q at the reported optimum equals the reported minimum;
  - neither neighbour (x +- half a coarse step) that captures D is faster than
    that minimum (a maximum or any non-minimum reported as the minimum fails here);
    a neighbour whose figures are absent, or no neighbour that captured, fails it;
  - Clk-to-Q at the sweep's upper end equals the reported stable Clk-to-Q.
"""
from pathlib import Path

from common import kit
from signoff import spicebench as sb
from . import bench, checks, netlists

# netlists whose figures are re-simulated independently (the bare kit netlist
# is shown for comparison only)
RECHECKED = ("extracted", "given")
TOL_REL, TOL_ABS = 0.01, 0.002   # ns: a re-simulated figure within 1 % or 2 ps
T_LOAD = 0.2                     # ns: the loading clock pulse
STEP = 0.002                     # ns


def deck(res, kitcells):
    corner, b, vdd = res["corner"], res["bench"], res["vdd"]
    section, _, temp = sb.CORNERS[corner]
    pins = {k: v.upper() for k, v in b["pins"].items()}
    cell, net = res["cell"], Path(res["netlist"])
    inv = lambda n, c, a, y, s: sb.instance_line(kitcells, c, n, {"A": a, "Y": y}, supply=s)
    # its own timeline, in the result's unit (the stable Clk-to-Q)
    u = b["unit_ns"]
    w_load = 3 * u
    t_cap = T_LOAD + w_load + 1.5 * u + res["setup"]["rise"]["range"][1]
    t_end = t_cap + 5 * u
    e = 0.05
    clk = (f"pwl(0 0 {T_LOAD}n 0 {T_LOAD + e}n {vdd} {T_LOAD + w_load:.5f}n {vdd} "
           f"{T_LOAD + w_load + e:.5f}n 0 {t_cap:.5f}n 0 {t_cap + e:.5f}n {vdd})")
    d = (f"pwl(0 {{dold*{vdd}}} {{{t_cap:.5f}n-x}} {{dold*{vdd}}} {{{t_cap + e:.5f}n-x}} "
         f"{{(1-dold)*{vdd}}})")
    lines = [f"* independent re-check of the harness: {cell} {corner}",
             kit.spice_section(section).rstrip("\n"), f".temp {temp}",
             f".include {Path(kitcells).resolve()}", f".include {net.resolve()}",
             ".param x=0.5n dold=0",
             f"Vs vs 0 {vdd}", f"Vdut vdut 0 {vdd}",
             f"Vc c0 0 {clk}", f"Vd d0 0 {d}",
             inv("C1", b["shaper"], "c0", "c1", "vs"), inv("C2", b["clk_driver"], "c1", "clk", "vs"),
             inv("D1", b["shaper"], "d0", "d1", "vs"), inv("D2", b["d_driver"], "d1", "d", "vs"),
             sb.instance_line(net, cell, "DUT", {pins["CLK"]: "clk", pins["D"]: "d",
                                                 pins["Q"]: "q"}, supply="vdut"),
             inv("L", b["q_load_cell"], "q", "ql", "vs"), f"Cq q 0 {b['q_load_ff']}f",
             ".control"]
    vh = vdd / 2
    for edge in ("rise", "fall"):
        s = res["setup"][edge]
        half = s["coarse_step"] / 2
        for tag, x in (("opt", s["opt_x"]), ("left", s["opt_x"] - half),
                       ("right", s["opt_x"] + half), ("top", s["range"][1])):
            lines += [f"alterparam x={x:.6f}n", f"alterparam dold={0 if edge == 'rise' else 1}",
                      "reset", f"echo @@RUN {edge}_{tag}",
                      f"tran {STEP}n {t_end:.5f}n 0 {STEP}n",
                      f"meas tran dq trig v(d) val={vh} {edge}=1 targ v(q) val={vh} {edge}=1",
                      f"meas tran cq trig v(clk) val={vh} rise=2 targ v(q) val={vh} {edge}=1",
                      f"meas tran qend find v(q) at={t_end - 5 * STEP:.5f}n"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(res, folder):
    """{edge_point: {dq, cq}} in ns, from one ngspice batch run."""
    folder = Path(folder)
    b = res["bench"]
    kitcells = netlists.write_kit_subckts(bench.kit_cells(b), folder / "kitcells.spice")
    return figures(sb.run_deck(folder, deck(res, kitcells), name="recheck"),
                   folder / "recheck.log")


def figures(log, where):
    """{edge_point: {dq, cq in ns, qend in V}} from the re-simulation's log; the
    bench fails where a D edge's D-to-Q at the optimum or its Clk-to-Q at the top is
    absent (a failed or unparsed measure, a log cut short), naming them."""
    got = sb.parse_blocks(log)
    for edge in ("rise", "fall"):
        lost = [f"{edge}_{t}.{m}" for t, m in (("opt", "dq"), ("top", "cq"))
                if got.get(f"{edge}_{t}", {}).get(m) is None]
        if lost:
            raise sb.BenchError(f"re-check of {edge}: no {', '.join(lost)} (see {where})")
    return {k: {m: (v * 1e9 if v is not None and m != "qend" else v)   # s -> ns
                for m, v in ms.items()} for k, ms in got.items()}


def tolerance(v):
    """1 % or 2 ps, whichever is larger (0 for a figure that is no number: its gate fails)."""
    v = checks.number(v)
    return 0.0 if v is None else max(TOL_REL * abs(v), TOL_ABS)


def measured(got, run, m):
    """A re-simulated measure of one run, or Missing naming it (no such run, a failed
    or unparsed measure, or a value that is no number)."""
    v = got.get(run, {}).get(m)
    if checks.number(v) is None:
        return checks.Missing(f"the re-simulation gave no {m} for {run}" +
                              (" (no such run)" if run not in got else
                               "" if v is None else f" ({v!r})"))
    return checks.number(v)


def neighbours(got, edge, vdd):
    """(D-to-Q of each neighbour of the optimum that captured D, what is missing).
    A neighbour that ran but did not capture (Q not within 10 % of VDD of its new rail
    at the end) is not faster; one whose Q level or D-to-Q is absent is missing."""
    new = vdd if edge == "rise" else 0.0
    near, missing = [], []
    for side in ("left", "right"):
        run = f"{edge}_{side}"
        qend = measured(got, run, "qend")
        if isinstance(qend, checks.Missing):
            missing.append(qend)
        elif abs(qend - new) <= 0.1 * vdd:
            dq = measured(got, run, "dq")
            (missing if isinstance(dq, checks.Missing) else near).append(dq)
    return near, missing


def rows(res, got):
    """Check rows: the result's setup figures against the re-simulated ones. A
    figure the re-simulation did not give fails its row, naming it."""
    get = lambda *keys: checks.figure(res, *keys, where=f"the {res.get('corner', '?')} result")
    c, vdd = get("corner"), get("vdd")
    out = []
    for edge in ("rise", "fall"):
        m = get("setup", edge, "min_metric")
        cq = get("setup", edge, "stable_clk_q")
        out.append(checks.abs_gate(f"{c}: D-to-Q at the optimum, D {edge}, re-simulated (ns)",
                                   measured(got, f"{edge}_opt", "dq"), m, tolerance(m)))
        near, missing = neighbours(got, edge, vdd)
        fastest = (checks.Missing("; ".join(missing)) if missing else
                   min(near) if near else
                   checks.Missing("neither neighbour captured D: nothing to compare"))
        out.append(checks.greater_gate(
            f"{c}: fastest neighbour of the optimum, D {edge}, re-simulated, is not faster (ns)",
            fastest, m - tolerance(m) if checks.number(m) is not None else m))
        out.append(checks.abs_gate(f"{c}: stable Clk-to-Q, Q {edge}, re-simulated (ns)",
                                   measured(got, f"{edge}_top", "cq"), cq, tolerance(cq)))
    return out


def recheck(res, folder):
    return rows(res, simulate(res, folder))
