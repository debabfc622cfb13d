"""Flip-flop harness: minimum D-to-Q, regions, setup and hold, split power and PDP.

    python -m harness.run CELL [--corners tt,ss] [--netlist FILE] [--report]
                               [--clk-driver C] [--d-driver C] [--q-load-cell C] [--q-load-ff F]
                               [--pins CLK,D,Q]

CELL is a kit cell (sky130_fd_sc_hd__dfxtp_1: its own Magic extraction and its
bare kit netlist) or a cell of ours (its signed-off extraction); --netlist
gives any other netlist of a rising-edge D flip-flop.

One ngspice session per netlist and corner (models loaded once, points sent
over its pipe, one thread), at most two at once, each in its own folder
build/harness/CELL/VARIANT_CORNER/. Results: build/harness/CELL/CELL_VARIANT_CORNER.json
and .png; the table is printed; --report writes reports/harness_NAME.md.
Exit 0 done, 1 a check failed (the independent re-simulation, or for a kit
cell its Liberty), 2 bad input or a failed bench (one line: `harness: ...`),
3 nokit.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from common import kit
from common.files import write_atomic
from common.kit import main_guard
from common.paths import BUILD
from common.run import ToolError
from signoff import spicebench as sb
from . import bench, netlists, power, report, timing
from .checks import CheckError
from .recheck import RECHECKED, recheck
from .session import Session
from .sweep import Counts, SweepError

EDGES, KINDS = timing.EDGES, timing.KINDS


class HarnessError(Exception):
    pass


def out_dir(cell):
    return BUILD / "harness" / cell


def result_path(cell, variant, corner):
    return out_dir(cell) / f"{cell}_{variant}_{corner}.json"


def flipflop_delay(setup):
    """The flip-flop's delay, for PDP: the worse (larger) of its two minimum D-to-Q
    delays, D rising and D falling (setup sweeps' figures by edge)."""
    return max(setup[e]["min_metric"] for e in EDGES)


def characterize(netlist, cell, corner, folder, spec, counts=Counts(), period=power.PERIOD):
    """All figures of one netlist at one corner, from one ngspice session."""
    vdd = sb.CORNERS[corner][1]
    folder = Path(folder)
    netlists.check_pins(netlist, cell, spec.pins.values())
    kitcells = netlists.write_kit_subckts(spec.kit_cells(), folder / "kitcells.spice")
    t0 = time.monotonic()
    with Session(folder, bench.deck(netlist, cell, kitcells, corner, spec)) as s:
        load_s = time.monotonic() - t0
        try:
            tl, slews, stable, sweeps = timing.sweep_all(s, vdd, counts)
        except SweepError as e:
            raise HarnessError(f"{cell} {corner} {e}")
        delay = flipflop_delay(sweeps["setup"])
        pw = {}
        for name, pattern in power.PATTERNS.items():
            pw[name] = power.run(s, vdd, pattern, period, tmax=tl.tmax)
            pw[name]["pdp_fJ"] = pw[name]["power_uW"]["total"] * delay
        transients = s.transients
    return {
        "cell": cell, "netlist": str(netlist), "corner": corner,
        "vdd": vdd, "temp": sb.CORNERS[corner][2],
        "bench": {**spec.__dict__, "edge_ns": bench.EDGE, "unit_ns": tl.u,
                  "tmax_ns": tl.tmax, "period_ns": period},
        "slews_ns": slews,
        "probe_clk_q_ns": stable,
        "setup": sweeps["setup"], "hold": sweeps["hold"],
        # the flip-flop's delay: the worse of its two minimum D-to-Q delays
        "delay_ns": delay,
        "power": pw,
        "transients": transients,
        "seconds": time.monotonic() - t0,
        "model_load_seconds": load_s,
    }


def write_json(path, data):
    """All or nothing: a temporary file renamed into place (common/files.py)."""
    write_atomic(path, json.dumps(data, indent=1, sort_keys=True) + "\n")


def run_one(cell, variant, make_netlist, corner, spec, counts):
    folder = out_dir(cell) / f"{variant}_{corner}"
    netlist = make_netlist(folder)
    res = characterize(netlist, cell, corner, folder, spec, counts)
    res["variant"] = variant
    res["recheck"] = recheck(res, folder / "recheck") if variant in RECHECKED else []
    write_json(result_path(cell, variant, corner), res)
    return res


def table(res):
    """Plain-text summary of one result (ps, uW, fJ)."""
    ps = report.ps
    L = [f"{res['cell']} ({res['variant']}), {res['corner']} {res['vdd']} V {res['temp']} C: "
         f"{res['transients']} transients, {res['seconds']:.1f} s"]
    L.append(f"  slews (20-80 %, ps): " + ", ".join(
        f"{k} {v * 1e3:.1f}" for k, v in sorted(res["slews_ns"].items())))
    L.append(f"  {'sweep':<11}{'min':>8}{'at offset':>10}{'Clk-Q there':>12}"
             f"{'stable Clk-Q':>13}{'fail below':>11}{'10% edge':>9}   (ps)")
    for kind in KINDS:
        for edge in EDGES:
            s = res[kind][edge]
            L.append(f"  {kind + ' ' + edge:<11}{ps(s['min_metric']):>8}{ps(s['opt_offset']):>10}"
                     f"{ps(s['clk_q_at_opt']):>12}{ps(s['stable_clk_q']):>13}"
                     f"{ps(s['failure_boundary']):>11}{ps(s['stable_boundary']):>9}")
    L.append(f"  delay (worse minimum D-to-Q) {ps(res['delay_ns'])} ps")
    L.append(f"  {'pattern':<14}{'internal':>9}{'clock':>8}{'data':>8}{'total':>8} uW"
             f"{'PDP fJ':>9}")
    for name, p in res["power"].items():
        w = p["power_uW"]
        L.append(f"  {name:<14}{w['internal']:>9.2f}{w['clock']:>8.2f}{w['data']:>8.2f}"
                 f"{w['total']:>8.2f}   {p['pdp_fJ']:>9.3f}")
    return "\n".join(L)


def run_cell(cell, corners, spec, netlist=None, variants=None, counts=Counts()):
    """Every netlist of the cell at every corner, two sessions at a time; the
    results, each also written as JSON with its PNG."""
    for c in corners:
        if c not in sb.CORNERS:
            raise HarnessError(f"unknown corner {c} (known: {', '.join(sb.CORNERS)})")
    for c in spec.kit_cells():
        netlists.kit_subckt(c)
    for c in (spec.shaper, spec.clk_driver, spec.d_driver):
        if "__inv_" not in c:   # two inverters keep each pin in phase with its source
            raise HarnessError(f"{c}: shapers and drivers must be kit inverters")
    vs = netlists.variants(cell, netlist)
    if variants:
        vs = {k: v for k, v in vs.items() if k in variants}
    jobs = [(v, c) for v in vs for c in corners]
    out_dir(cell).mkdir(parents=True, exist_ok=True)
    for v, c in jobs:   # no stale result may pass for a new one
        result_path(cell, v, c).unlink(missing_ok=True)
    results = sb.run_parallel([lambda v=v, c=c: run_one(cell, v, vs[v], c, spec, counts)
                               for v, c in jobs])
    from . import plot
    for r in results:
        plot.plot(r, result_path(cell, r["variant"], r["corner"]).with_suffix(".png"))
    return results


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--netlist")
    ap.add_argument("--variants", help="only these (e.g. extracted)")
    ap.add_argument("--clk-driver", default=bench.INV)
    ap.add_argument("--d-driver", default=bench.INV)
    ap.add_argument("--q-load-cell", default=bench.INV)
    ap.add_argument("--q-load-ff", type=float, default=2.0)
    ap.add_argument("--pins", default="CLK,D,Q", help="the DUT's clock, data and output pins")
    ap.add_argument("--report", action="store_true", help="write reports/harness_NAME.md")
    a = ap.parse_args(argv)
    kit.kit_root()   # nokit before anything else
    try:
        pins = a.pins.split(",")
        if len(pins) != 3:
            raise HarnessError(f"--pins wants three names CLK,D,Q, not {a.pins}")
        spec = bench.Spec(clk_driver=a.clk_driver, d_driver=a.d_driver,
                          q_load_cell=a.q_load_cell, q_load_ff=a.q_load_ff,
                          pins=dict(zip(("CLK", "D", "Q"), pins)))
        results = run_cell(a.cell, [c for c in a.corners.split(",") if c], spec, a.netlist,
                           a.variants.split(",") if a.variants else None)
    except (HarnessError, netlists.UnknownCell, sb.BenchError, ToolError, CheckError) as e:
        print(f"harness: {str(e).splitlines()[0]}", file=sys.stderr)
        return 2
    for r in results:
        print(table(r) + "\n")
    try:
        rows = report.all_checks(results)
    except CheckError as e:
        print(f"harness: a check cannot run: {e}", file=sys.stderr)
        return 1
    print(report.checks_text(rows))
    ok = report.verdict(rows)
    if a.report:
        print("wrote", report.write(a.cell, results))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
