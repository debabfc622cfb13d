"""The handshake harness's committed report, reports/harness_handshake.md (one
section per cell, from the results of every cell under build/harness/), its
printed table and its plots. Figures only, no run times: the same results give
the same report."""
import json

from common.paths import BUILD, REPORTS
from . import power
from .handshake import OFFSETS_PS, SETTLED_REL, HarnessError, grid, result_path

PATH = REPORTS / "harness_handshake.md"
CORNER_ORDER = ("tt", "ss", "ff")
PAPER = ('"Comparative Analysis of Master-Slave Latches and Flip-Flops for '
         'High-Performance and Low-Power Systems" (Stojanovic and Oklobdzija)')


def ps(v):
    return "-" if v is None else f"{v * 1e3:.1f}"


def uw(v):
    """Power in uW, 4 significant digits so that leakage alone still reads; 0 below
    1 pW, where the loaded-less-unloaded difference is the integration's noise."""
    return "0" if abs(v) < 1e-6 else f"{v:.4g}"


def edge_of(sw):
    return "rise" if sw["new"] > sw["old"] else "fall"


def results(root=None):
    """{cell: [results by corner]} from every handshake result present."""
    out = {}
    for p in sorted((root or BUILD / "harness").glob("*/*_handshake_*.json")):
        r = json.loads(p.read_text())
        if p == result_path(r["cell"], r["corner"], root):
            out.setdefault(r["cell"], []).append(r)
    return {c: sorted(rs, key=lambda r: CORNER_ORDER.index(r["corner"]))
            for c, rs in sorted(out.items())}


def delay_source(r):
    """Where the cell's delay comes from: (sweep, output, end, trigger)."""
    return max(((name, o, end, e["trigger"], e["delay"])
                for name, s in r["sweeps"].items() for o, sm in s["summary"].items()
                for end, e in sm["ends"].items()), key=lambda t: t[4])


def table(r):
    """Plain-text summary of one result (ps, uW, fJ), printed by the CLI."""
    L = [f"{r['cell']}, {r['corner']} {r['vdd']} V {r['temp']} C: {r['transients']} transients, "
         f"{r['seconds']:.1f} s (models {r['model_load_seconds']:.1f} s)"]
    L.append(f"  {'sweep':<6}{'out':<4}{'B first':>9}{'A first':>9}{'least':>8}{'at':>8}"
             f"{'greatest':>9}{'at':>8}{'spread':>8}   (ps; ends: delay from the input that moves the output)")
    for name, s in r["sweeps"].items():
        for o, sm in s["summary"].items():
            e, lo, hi = sm["ends"], sm["least"], sm["greatest"]
            L.append(f"  {name:<6}{o:<4}{ps(e['B first']['delay']):>9}{ps(e['A first']['delay']):>9}"
                     f"{ps(lo['delay']):>8}{ps(lo['offset']):>8}{ps(hi['delay']):>9}"
                     f"{ps(hi['offset']):>8}{ps(sm['spread']):>8}")
    name, o, end, trig, d = delay_source(r)
    L.append(f"  delay {ps(d)} ps ({o} {edge_of(r['sweeps'][name])}, {end}, from {trig})")
    ins = r["bench"]["inputs"]
    L.append(f"  {'pattern':<14}{'internal':>10}" + "".join(f" {'local ' + p:>10}" for p in ins)
             + f" {'total':>10} uW {'PDP fJ':>10}")
    for name, p in r["power"].items():
        w = p["power_uW"]
        L.append(f"  {name:<14}{uw(w['internal']):>10}" + "".join(f" {uw(w[i]):>10}" for i in ins)
                 + f" {uw(w['total']):>10}    {p['pdp_fJ']:>10.4g}")
    return "\n".join(L)


def _runs(rs):
    runs = {}
    for r in rs:
        key = (r["run"]["command"], r["run"]["commit"])
        runs.setdefault(key, []).append(r["corner"])
    return "; ".join(f"`{c}` at commit {commit} ({', '.join(cs)})"
                     for (c, commit), cs in runs.items())


def _follows(r, name, o):
    """Which input moves the output over the sweep: 'later' where it is always the one
    that reached its pin last, else the one pin it always is, else None."""
    pts = r["sweeps"][name]["points"]
    trig = [p["outputs"][o]["trigger"] for p in pts if o in p["outputs"]]
    ins = r["bench"]["inputs"]
    later = [ins[1] if p["offset"] >= 0 else ins[0] for p in pts if o in p["outputs"]]
    if trig == later:
        return "later"
    return trig[0] if len(set(trig)) == 1 else None


def _pct(r, name, o):
    sm = r["sweeps"][name]["summary"][o]
    settled = max(e["delay"] for e in sm["ends"].values())
    return f"{100 * sm['spread'] / settled:.1f} %"


def _sweep_words(cell, rs):
    """What each sweep shows, in words made from its figures."""
    L = []
    for name in rs[0]["sweeps"]:
        for o in rs[0]["sweeps"][name]["summary"]:
            edge = edge_of(rs[0]["sweeps"][name])
            who = {_follows(r, name, o) for r in rs}
            sms = [(r["corner"], r["sweeps"][name]["summary"][o], _pct(r, name, o)) for r in rs]
            where = "; ".join(f"{c}: least {ps(sm['least']['delay'])} ps at {ps(sm['least']['offset'])} ps, "
                              f"greatest {ps(sm['greatest']['delay'])} ps at "
                              f"{ps(sm['greatest']['offset'])} ps, spread {ps(sm['spread'])} ps "
                              f"({pct} of the larger settled delay)" for c, sm, pct in sms)
            if who == {"later"}:
                L.append(f"- {o} {edge}: at every point of the sweep, at every corner, {o} moves "
                         f"on the input that reached its pin last. {where}.")
            elif len(who) == 1 and None not in who:
                (pin,) = who
                other = [i for i in rs[0]["bench"]["inputs"] if i != pin]
                L.append(f"- {o} {edge}: at every point of the sweep, at every corner, {o} moves "
                         f"on {pin}, whichever input came first ({' and '.join(other)} alone "
                         f"never moves it); the other input's offset changes only the delay "
                         f"from {pin}. {where}.")
            else:
                L.append(f"- {o} {edge}: the input that moves {o} changes over the sweep "
                         f"(see the table). {where}.")
    return L


def section(cell, rs):
    ins = rs[0]["bench"]["inputs"]
    L = [f"## {cell}", "",
         f"Run: {_runs(rs)}. Netlist: the cell's signed-off extraction with parasitic "
         f"capacitances (`build/{cell}/{cell}.pex.spice`).", "",
         "### Delay", "",
         "Ends: the delay at the sweep's two ends, where one input settled long before the "
         "other (B first: offset -500 ps; A first: +500 ps), from the input that moves the "
         "output (\"from\"). Least and greatest: over the whole sweep, with the offset where "
         "they occur. Offsets and times at the cell pins, 50 % VDD; slews 20-80 %.", "",
         "| corner | output edge | B first: delay | from | A first: delay | from | least | at offset "
         "| greatest | at offset | spread | output slew |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rs:
        for name, s in r["sweeps"].items():
            for o, sm in s["summary"].items():
                b, a = sm["ends"]["B first"], sm["ends"]["A first"]
                L.append(f"| {r['corner']} | {o} {edge_of(s)} | {ps(b['delay'])} | {b['trigger']} "
                         f"| {ps(a['delay'])} | {a['trigger']} | {ps(sm['least']['delay'])} | "
                         f"{ps(sm['least']['offset'])} | {ps(sm['greatest']['delay'])} | "
                         f"{ps(sm['greatest']['offset'])} | {ps(sm['spread'])} | {ps(a['slew'])} |")
    L += ["", "Input slews at the pins (20-80 %, ps), at the A-first end: " + "; ".join(
        f"{r['corner']} " + ", ".join(f"{p} {edge_of(s)} {ps(s['points'][-1]['slews'][p])}"
                                      for s in r["sweeps"].values() for p in ins) for r in rs) + "."]
    L += ["", "The cell's delay, used for PDP, is the largest settled single-input delay: "
          "the delay a user sees when one input comes long after the other, on the slower "
          "output edge. "
          + "; ".join(f"{r['corner']}: **{ps(r['delay_ns'])} ps** ({o} {edge_of(r['sweeps'][n])}, "
                      f"{end}, from {t})" for r in rs for n, o, end, t, _ in [delay_source(r)])
          + ".", ""]
    L += _sweep_words(cell, rs) + [""]
    L += [f"Delay (ps) against the offset; \"pin\" is the offset measured at the cell pins, "
          f"\"src\" the one set at the sources.", ""]
    head = "| src |" + "".join(f" {r['corner']} pin | {r['corner']} {o} {edge_of(s)} |"
                              for r in rs for n, s in r["sweeps"].items() for o in s["summary"])
    L += [head, "|" + "---|" * (head.count("|") - 1)]
    for i, x in enumerate(grid()):
        row = f"| {x * 1e3:.0f} |"
        for r in rs:
            for n, s in r["sweeps"].items():
                p = s["points"][i]
                for o in s["summary"]:
                    d = p["outputs"].get(o)
                    row += f" {ps(p['offset'])} | {ps(d['delay']) if d else '-'} |"
        L.append(row)
    L += ["", f"### Power at {1e3 / rs[0]['bench']['period_ns']:.0f} MHz", "",
          "Internal = the DUT's supply less the energy charging the output load; local "
          + " and ".join(ins) + " = that input's driver loaded less its unloaded replica; "
          "total = their sum. Power in uW (4 significant digits; 0 = below 1 pW), PDP = delay "
          "x total power in fJ. All ones and all zeros move no input: their power is the "
          f"cell's leakage (ngspice's gmin at {rs[0]['bench']['gmin_S']:g} S, far below its "
          "default, which would add more than the leakage).", "",
          "| corner | pattern | internal | " + " | ".join(f"local {p}" for p in ins)
          + " | total | PDP |", "|---|---|---|" + "---|" * len(ins) + "---|---|"]
    for r in rs:
        for name, p in r["power"].items():
            w = p["power_uW"]
            L.append(f"| {r['corner']} | {name} | {uw(w['internal'])} | "
                     + " | ".join(uw(w[i]) for i in ins)
                     + f" | {uw(w['total'])} | {p['pdp_fJ']:.4g} |")
    L += ["", "Plots (delay against offset): "
          + ", ".join(f"`build/harness/{cell}/{cell}_handshake_{r['corner']}.png`" for r in rs),
          ""]
    return L


def text(by_cell):
    if not by_cell:
        raise ValueError("no handshake harness result under build/harness/")
    r0 = next(iter(by_cell.values()))[0]
    b = r0["bench"]
    L = ["# Harness on the two-input handshake cells", "",
         "Written by `python -m harness.handshake CELL --report` (harness/handshake.py) from the "
         "results of every cell present under build/harness/; do not edit. Each section names "
         "the run its figures come from (command and commit).", "",
         f"The method is the flip-flop harness's, from {PAPER}: its test bench (section III-A, "
         "Fig. 12), its power split (section II-A) and PDP (section II-C), and its four "
         "16-cycle patterns (section III-A). In place of the D-to-Clk offset, the offset "
         "between the cell's two inputs is swept through zero.", "",
         "## Bench", "",
         f"- Each input: an ideal PWL source ({b['edge_ns'] * 1e3:.0f} ps ramps) -> "
         f"`{b['shaper']}` -> `{b['driver']}` on its own supply -> the cell pin; each driver "
         "has an unloaded replica (with its own shaper) in the same transient.",
         f"- Each output: through a 0 V source that measures the charge into its load, into one "
         f"`{b['load_cell']}` input plus {b['load_ff']:g} fF. The cell on its own supply.",
         f"- Offset = B's 50 % crossing at its pin less A's. Swept on a fixed grid of "
         f"{len(grid())} points at the sources, 0 and +-"
         + ", ".join(str(x) for x in OFFSETS_PS[1:]) + " ps, for both inputs rising "
         "(0 -> 1) and both falling (1 -> 0); one transient per point (largest step "
         f"{b['tmax_ns'] * 1e3:g} ps). At each point: the input that moves the output, from the "
         "cell's description and the order the inputs reached the pins, and the delay from its "
         "50 % crossing to the output's. A point fails the bench (no figure) if an output does "
         "not end within 10 % of VDD of the description's level, moves on the first input "
         "where the description holds it, or crosses 50 % both ways.",
         f"- The ends are settled: at each end the two outermost points agree within "
         f"{SETTLED_REL:.0%}, or the bench fails.",
         f"- Patterns: a cycle's bit is the level both inputs move to in that cycle, A at a "
         f"quarter period and B {b['lag_ns'] * 1e3:.0f} ps later (a repeated bit moves no "
         "input): " + ", ".join(f"{k} `{v}`" for k, v in power.PATTERNS.items())
         + f" (the order-4 de Bruijn sequence), at {b['period_ns']:g} ns per cycle. "
         f"{power.WARM} warm-up cycles, 16 measured, one more; the window starts and ends in "
         "the same state. Every output is checked at 7/8 of every cycle against the "
         "description (within 10 % of VDD): a wrong output fails the bench.",
         "- One ngspice session per cell and corner (one thread), at most two at once.",
         "- The test suite (tests/test_handshake.py) re-measures the settled delays at both "
         "ends of each sweep (the cell's delay among them) at tt and ss with one plain "
         "transient per edge, from a deck of its own "
         "(the same kit inverters and load, one supply) and crossing code of its own, and asks "
         "for agreement within 10 % or 5 ps; it also runs a copy of ec_c2_1's extraction with "
         "one gate cut, which must fail the bench.", ""]
    for cell, rs in by_cell.items():
        L += section(cell, rs)
    return "\n".join(L)


def write(root=None, path=PATH):
    by_cell = results(root)
    try:
        body = text(by_cell)
    except (KeyError, ValueError) as e:
        raise HarnessError(f"cannot write {path.name} from the results under build/harness/ "
                           f"({e!r}: a result of an older harness? run it again)")
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(body)
    tmp.replace(path)
    return path


# ---------------------------------------------------------------- plots

def plot(r, path):
    from . import plot as _p   # matplotlib, set up once (font cache under build/)
    plt = _p.plt
    sweeps = r["sweeps"]
    fig, axes = plt.subplots(1, len(sweeps), figsize=(6 * len(sweeps), 4.5), squeeze=False)
    for ax, (name, s) in zip(axes[0], sweeps.items()):
        for o, sm in s["summary"].items():
            pts = [p for p in s["points"] if o in p["outputs"]]
            ax.plot([p["offset"] * 1e3 for p in pts],
                    [p["outputs"][o]["delay"] * 1e3 for p in pts], ".-",
                    label=f"{o} {edge_of(s)}: delay from the input that moves it")
            for key, mark in (("least", "v"), ("greatest", "^")):
                e = sm[key]
                ax.plot([e["offset"] * 1e3], [e["delay"] * 1e3], "k" + mark, ms=8,
                        label=f"{key} {e['delay'] * 1e3:.1f} ps at {e['offset'] * 1e3:.1f} ps")
        ax.axvline(0, color="k", lw=0.6, ls=":")
        ax.set_xlabel("offset (ps): B - A at the pins")
        ax.set_ylabel("delay (ps)")
        ax.set_title(f"inputs {'rise' if s['new'] > s['old'] else 'fall'}")
        ax.legend(fontsize=7)
    fig.suptitle(f"{r['cell']}, {r['corner']} {r['vdd']} V {r['temp']:g} C")
    fig.tight_layout()
    fig.savefig(path, dpi=90, format="png")
    plt.close(fig)
    return path
