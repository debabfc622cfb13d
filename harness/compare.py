"""Our flip-flops beside the kit's dfxtp_1 on the same harness bench:
reports/dff_compare.md.

    python -m harness.compare            # write the report from the harness results
    python -m harness.compare --run      # run the harness on our flip-flops first
    python -m harness.compare --check    # the committed report must agree with them

Reads the harness results (build/harness/CELL/CELL_extracted_CORNER.json, from
`make harness CELL=...`, or --run for ours) of every flip-flop of the library and of dfxtp_1, each
on its own Magic extraction with parasitic capacitances, at tt and ss. Figures
only, so the same results give the same report. The goals (GOALS) are gates:
a goal not met is a row of UNMET.md (views/unmet.py reads the goal table).
Exit 0 done, 1 the committed report disagrees (--check), 2 a result is missing.
"""
import json
import sys

from common import description
from common.kit import hd, main_guard
from common.lef import lef_sizes
from common.paths import REPORTS, cell_src
from signoff import spicebench as sb
from . import checks, power, report
from .netlists import UnknownCell
from .run import HarnessError, result_path
from .sweep import liberty_hold, liberty_setup

REFERENCE = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("tt", "ss")
EDGES = ("rise", "fall")
PATH = REPORTS / "dff_compare.md"
# (figure, pattern, the largest ratio to dfxtp_1 that meets it): the paper's
# figure of merit on the pattern a block sees most
GOALS = [("PDP", "pseudorandom", 0.8)]
# area goals of single cells, at most this many times dfxtp_1's area: the PowerPC 603
# latch pair was chosen as the smallest static D flip-flop (its issue's goal)
AREA_GOALS = {"ec_dff_ppc603_1": 0.75}


class CompareError(Exception):
    pass


def flipflops():
    return [c for c in description.library()
            if description.load(description.path_of(c), c).kind == "flip-flop"]


def load(cell, corner):
    """One harness result; unparsable, or without the figures the goals read, it is an
    error naming the file (and its line, or the key)."""
    p = result_path(cell, "extracted", corner)
    if not p.exists():
        raise CompareError(f"{p} is missing: run `make harness CELL={cell}` first")
    try:
        res = json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise CompareError(f"{p}:{e.lineno}: not JSON ({e.msg}): run `make harness "
                           f"CELL={cell}` again")
    try:
        for _, pattern, _ in GOALS:
            checks.figure(res, "power", pattern, "pdp_fJ", where=str(p))
    except checks.CheckError as e:
        raise CompareError(f"{e}: run `make harness CELL={cell}` again")
    return res


def area(cell):
    """um2 from the committed LEF (ours) or the kit's LEF."""
    lef = cell_src(cell) / f"{cell}.lef" if not cell.startswith("sky130_") \
        else hd("lef", "sky130_fd_sc_hd.lef")
    w, h = lef_sizes(lef.read_text())[cell]
    return w * h


def goal_gate(cell, corner, figure, pattern, limit, ours, ref):
    """A goal as a gate row: ratio = ours / dfxtp_1's, met when at most limit (never
    where a figure is no number or dfxtp_1's is not positive)."""
    a, b = checks.number(ours), checks.number(ref)
    ratio = a / b if a is not None and b is not None and b > 0 else float("nan")
    return dict(figure=f"{cell} {figure} {pattern} at {corner}", target=f"at most {limit:g} x dfxtp_1",
                ours=ours, ref=ref, ratio=ratio, met=ratio <= limit)


def area_goal(cell, limit, ours, ref):
    """An area goal as a gate row: ours / dfxtp_1's um2 at most limit."""
    return dict(figure=f"{cell} area", target=f"at most {limit:g} x dfxtp_1", ours=ours,
                ref=ref, ratio=ours / ref, met=ours / ref <= limit)


def pdp(res, pattern):
    return res["power"][pattern]["pdp_fJ"]


def goals(results):
    """Goal rows of every flip-flop at every corner; results[(cell, corner)]."""
    out = []
    for cell in sorted({c for c, _ in results} - {REFERENCE}):
        for corner in CORNERS:
            for figure, pattern, limit in GOALS:
                out.append(goal_gate(cell, corner, figure, pattern, limit,
                                     pdp(results[(cell, corner)], pattern),
                                     pdp(results[(REFERENCE, corner)], pattern)))
        if cell in AREA_GOALS:
            out.append(area_goal(cell, AREA_GOALS[cell], area(cell), area(REFERENCE)))
    return out


def _rows(a, b):
    """(label, value of a, value of b, decimals) for one corner's table: ps, uW, fJ."""
    ps = lambda v: None if v is None else v * 1e3
    rows = [("delay: the worse minimum D-to-Q (ps)", ps(a["delay_ns"]), ps(b["delay_ns"]), 1)]
    for e in EDGES:
        rows.append((f"min D-to-Q, D {e} (ps)", ps(a["setup"][e]["min_metric"]),
                     ps(b["setup"][e]["min_metric"]), 1))
    for label, key in (("optimum setup", "opt_offset"), ("Clk-to-Q at the optimum", "clk_q_at_opt"),
                       ("stable Clk-to-Q", "stable_clk_q"),
                       ("setup sweep: fails below", "failure_boundary"),
                       ("setup sweep: 10 % push-out edge", "stable_boundary")):
        for e in EDGES:
            rows.append((f"{label}, D {e} (ps)", ps(a["setup"][e][key]), ps(b["setup"][e][key]), 1))
    for e in EDGES:
        rows.append((f"Liberty setup, D {e} (ps)", ps(liberty_setup(a["setup"][e])),
                     ps(liberty_setup(b["setup"][e])), 1))
    for label, key in (("min hold + Clk-to-Q at", "opt_offset"),
                       ("hold sweep: fails below", "failure_boundary")):
        for e in EDGES:
            rows.append((f"{label}, D {e} (ps)", ps(a["hold"][e][key]), ps(b["hold"][e][key]), 1))
    for e in EDGES:
        rows.append((f"hold (Liberty: 10 % push-out edge), D {e} (ps)",
                     ps(liberty_hold(a["hold"][e])), ps(liberty_hold(b["hold"][e])), 1))
    for pat in power.PATTERNS:
        for k in ("internal", "clock", "data", "total"):
            rows.append((f"{pat}: {k} power (uW)", a["power"][pat]["power_uW"][k],
                         b["power"][pat]["power_uW"][k], 2))
        rows.append((f"{pat}: PDP (fJ)", a["power"][pat]["pdp_fJ"], b["power"][pat]["pdp_fJ"], 3))
    return rows


# The flip-flop comparison paper's ranking among its single-ended master-slave latches
# (Section IV): the PowerPC 603 latch is faster than the modified C2MOS latch and the
# better speed/power compromise. (faster cell, slower cell) as the paper ranks them.
PAPER_RANKING = [("ec_dff_ppc603_1", "ec_dff_c2mos_1")]
PAPER_SAYS = ("the PowerPC 603 latch is \"one of the fastest classical structures\", the modified "
              "C2MOS latch somewhat slower than it, and among the single-ended structures the "
              "PowerPC 603 latch and HLFF are the best compromise between speed and power, "
              "followed by the modified C2MOS latch and SDFF")


def ranking(results):
    """Rows (corner, faster, slower, delay ps of each, PDP fJ of each, agrees): the paper's
    order held when the cell it ranks faster has the smaller minimum D-to-Q and the
    smaller pseudorandom PDP on our bench."""
    out = []
    for fast, slow in PAPER_RANKING:
        for corner in CORNERS:
            if (fast, corner) not in results or (slow, corner) not in results:
                continue
            a, b = results[(fast, corner)], results[(slow, corner)]
            da, db = a["delay_ns"] * 1e3, b["delay_ns"] * 1e3
            pa, pb = pdp(a, "pseudorandom"), pdp(b, "pseudorandom")
            out.append(dict(corner=corner, fast=fast, slow=slow, delay=(da, db), pdp=(pa, pb),
                            agrees=da < db and pa < pb))
    return out


def _num(v, d):
    return "-" if v is None else f"{v:.{d}f}"


def _ratio(a, b, d):
    """ours / dfxtp_1; none for figures near zero (below 10 units of the last printed
    digit: a data power of 0.00 uW, a setup of 0.5 ps) or of opposite sign."""
    if a is None or b is None or b == 0 or a / b <= 0 or abs(b) < 10 * 10.0 ** -d:
        return "-"
    return f"{a / b:.2f}"


def text(results):
    cells = sorted({c for c, _ in results} - {REFERENCE})
    r0 = results[(REFERENCE, "tt")]
    b = r0["bench"]
    L = ["# Our flip-flops beside dfxtp_1", "",
         "Written by `python -m harness.compare` from the harness results (`make reports`); "
         "do not edit. Both cells on the same bench (`reports/harness_dfxtp_1.md`, its Bench "
         "section): CLK and D through a kit inverter shaper and driver "
         f"(`{b['clk_driver']}`), Q into one `{b['q_load_cell']}` input plus "
         f"{b['q_load_ff']:g} fF, 16-cycle patterns at {1e3 / b['period_ns']:.0f} MHz; "
         "each cell on its own Magic extraction with parasitic capacitances (ours: its "
         "signed-off extraction; dfxtp_1: the harness's extraction of the kit GDS). "
         "Delay is the minimum D-to-Q; PDP = delay x total power. Ratio = ours / dfxtp_1 "
         "(not given for figures near zero or of opposite sign).", ""]
    for cell in cells:
        L += [f"## {cell}", "",
              f"Area: {area(cell):.2f} um2 against {area(REFERENCE):.2f} um2 "
              f"({area(cell) / area(REFERENCE):.2f} x).", ""]
        for corner in CORNERS:
            a, r = results[(cell, corner)], results[(REFERENCE, corner)]
            L += [f"### {corner} ({a['vdd']} V, {a['temp']:g} C)", "",
                  f"| figure | {cell} | dfxtp_1 | ratio |", "|---|---|---|---|"]
            for label, x, y, d in _rows(a, r):
                L.append(f"| {label} | {_num(x, d)} | {_num(y, d)} | {_ratio(x, y, d)} |")
            L.append("")
    L += ["## Goals", "",
          "A goal not met is a row of `UNMET.md`.", "",
          "| figure | target | ours | dfxtp_1 | ratio | met |", "|---|---|---|---|---|---|"]
    for g in goals(results):
        L.append(f"| {g['figure']} | {g['target']} | {g['ours']:.3f} | {g['ref']:.3f} | "
                 f"{g['ratio']:.3f} | {'met' if g['met'] else 'not met'} |")
    L += ["", "Min D-to-Q has no goal for ec_dff_c2mos_1: it sits at its area floor (7 sites) "
          "with no room to widen a device; speed is the goal of ec_dff_c2mos_2 (Release 2). "
          "Area goals compare um2 from the LEF files.", "",
          "## Ranking against the paper", "",
          f"The flip-flop comparison paper, Section IV: {PAPER_SAYS}. Ours on this bench "
          "(the worse minimum D-to-Q and the pseudorandom PDP):", "",
          "| corner | faster in the paper | its delay ps | its PDP fJ | slower in the paper | "
          "its delay ps | its PDP fJ | ours |", "|---|---|---|---|---|---|---|---|"]
    for r in ranking(results):
        L.append(f"| {r['corner']} | {r['fast']} | {r['delay'][0]:.1f} | {r['pdp'][0]:.3f} | "
                 f"{r['slow']} | {r['delay'][1]:.1f} | {r['pdp'][1]:.3f} | "
                 f"{'agrees' if r['agrees'] else 'reversed'} |")
    L += ["",
          "## Plots", "",
          "Clk-to-Q and D-to-Q (or hold + Clk-to-Q) against the offset, regions shaded, "
          "minimum marked:", ""]
    for (cell, corner), res in sorted(results.items()):
        L.append(f"- {cell} {corner}: `{report.build_path(res, '.png')}`")
    return "\n".join(L) + "\n"


def gather():
    cells = flipflops() + [REFERENCE]
    return {(c, k): load(c, k) for c in cells for k in CORNERS}


@main_guard
def main(argv):
    try:
        if "--run" in argv:
            from .bench import Spec
            from .run import run_cell
            for cell in flipflops():
                run_cell(cell, list(CORNERS), Spec())
        fresh = text(gather())
    except (CompareError, HarnessError, UnknownCell, sb.BenchError) as e:
        print(f"compare: {e}", file=sys.stderr)
        return 2
    except KeyError as e:
        print(f"compare: a harness result has no {e} (a result of an older harness? "
              f"run it again)", file=sys.stderr)
        return 2
    if "--check" in argv:
        if not PATH.exists():
            print(f"compare: {PATH} is not committed (make reports)", file=sys.stderr)
            return 1
        bad = report.differences(PATH.read_text(), fresh)
        for line in bad[:10]:
            print("compare:", line, file=sys.stderr)
        return 1 if bad else 0
    PATH.write_text(fresh)
    print(fresh, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
