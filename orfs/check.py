"""The recipe's checks of a finished OpenROAD-flow-scripts run.

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=config.mk ec-check [EC_DECKS=1]

after `make finish`, with the flow's variables in the environment as ORFS exports them
to the recipe's targets. A run passes when:
  - the router left 0 violations (5_route_drc.rpt, and the last count in 5_2_route.log);
  - check_power_grid passes on every supply net of 6_final.odb (orfs/final_check.tcl);
  - every multi-row instance (a cell of a LEF in ADDITIONAL_LEFS twice the row height)
    sits on a row of its own site with the ground net's met1 rail under its bottom and
    top edges and the power net's under its middle (6_final.def);
  - every register data pin has a finite setup and hold slack (timed);
  - ec-lvs matches, with no property errors;
  - with --decks: sky130A.lydrc (front-end rules on) and sky130A_mr.drc (feol, beol,
    offgrid) report 0 items on 6_final.gds, and Magic's drc(full) 0 errors.
Anything it cannot read (a missing report, log line, GDS or DEF, a line that does not
parse) is a failure naming it. It also reports the design's figures (flip-flops by cell,
logic and core area, utilization, WNS and TNS, timed register endpoints, power).
Writes REPORTS_DIR/ec_check.json and .txt; exit 0 pass, 1 fail.
"""
import argparse
import json
import math
import os
import re
import shutil
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import kit
from common.lef import lef_sizes
from common.run import ToolError, run
from orfs.defread import ROW_H, cell_counts, double_height_placement, placement_line, \
    route_violations
from orfs.layout import drc_magic, pins_to_drawing
from orfs.lvs import ec_lvs, env, flow_lefs
from signoff.klayout_drc import klayout_drc, mr_drc
from signoff.library_check import TOTAL

HERE = Path(__file__).resolve().parent
DRVS = re.compile(r"Number of violations\s*=\s*(\d+)")


def router_count(log: Path) -> int:
    """The router's last count of violations in its log; none is a ToolError."""
    if not log.is_file():
        raise ToolError(f"no route log {log}")
    counts = DRVS.findall(log.read_text(errors="replace"))
    if not counts:
        raise ToolError(f"{log}: no 'Number of violations' line")
    return int(counts[-1])


def read_final(text: str, where) -> dict:
    """The EC_ lines of orfs/final_check.tcl. A line that does not parse, a missing
    EC_AREA, EC_SLACK or EC_DONE line, no supply net or no Total power row is a
    ToolError naming it (where: the log, for the message)."""
    out = {"pgrid": {}, "supply": {}, "regs": []}
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f or not f[0].startswith("EC_"):
            continue
        try:
            if f[0] == "EC_SUPPLY":
                name, kind = f[1:]
                if kind not in ("POWER", "GROUND"):
                    raise ValueError(kind)
                out["supply"][name] = kind
            elif f[0] == "EC_PGRID":
                if f[2] not in ("ok", "fail"):
                    raise ValueError(f[2])
                out["pgrid"][f[1]] = " ".join(f[2:])
            elif f[0] == "EC_REG":
                inst, master, pin, setup, hold = f[1:]
                out["regs"].append(dict(inst=inst, master=master, pin=pin,
                                        setup=float(setup), hold=float(hold)))
            elif f[0] == "EC_AREA":
                out["logic_area"], out["core_area"] = map(float, f[1:])
            elif f[0] == "EC_SLACK":
                out["ws"], out["tns"] = map(float, f[1:])
            elif f[0] == "EC_PARASITICS":
                (out["parasitics"],) = f[1:]
            elif f[0] == "EC_DONE":
                out["done"] = True
        except ValueError as e:
            raise ToolError(f"{where}:{n}: unparsed line '{line.strip()}' ({e})")
    rows = [TOTAL.match(l) for l in text.splitlines() if l.startswith("Total")]
    if len(rows) == 1 and rows[0]:
        out["power"] = float(rows[0].group(4))
    missing = [k for k, v in (("EC_AREA", "logic_area"), ("EC_SLACK", "ws"),
                              ("EC_PARASITICS", "parasitics"), ("EC_DONE", "done"),
                              ("one report_power Total row", "power")) if v not in out]
    if not out["supply"]:
        missing.append("EC_SUPPLY")
    if missing:
        raise ToolError(f"{where}: final_check.tcl printed no {', '.join(missing)}")
    # the worst slack is the least over every endpoint, registers' data pins among them:
    # one below it means a max was taken for a min somewhere
    setups = [r["setup"] for r in out["regs"] if math.isfinite(r["setup"])]
    if setups and min(setups) < out["ws"] - 1e-3:
        raise ToolError(f"{where}: worst slack {out['ws']} ns is above a register pin's "
                        f"setup slack {min(setups)} ns")
    return out


def final_state(out: Path) -> dict:
    """orfs/final_check.tcl on 6_final.odb, in the flow's environment."""
    out.mkdir(parents=True, exist_ok=True)
    log = out / "final_check.log"
    log.unlink(missing_ok=True)
    text = run(["openroad", "-exit", "-no_init", "-no_splash", str(HERE / "final_check.tcl")],
               cwd=out, log=log.name)
    return read_final(text, log)


def instance_counts(def_path: Path) -> dict:
    """Instances of the final DEF: logic (all but kit tap and fill cells), tap, fill, total."""
    c = cell_counts(def_path)
    return {k: c[k] for k in ("logic", "tap", "fill", "total")}


def multi_row_masters(lefs) -> set:
    """Cells of the given LEFs that are two rows tall (the library's double-height ones)."""
    masters = set()
    for lef in lefs:
        for name, (_, h) in lef_sizes(Path(lef).read_text()).items():
            if abs(h - 2 * ROW_H) < 1e-3:
                masters.add(name)
    return masters


def timing(regs: list) -> dict:
    """Register data pins by timing: every one must have a finite setup and hold slack."""
    untimed = [r for r in regs if not (math.isfinite(r["setup"]) and math.isfinite(r["hold"]))]
    return dict(registers=len(regs), timed=len(regs) - len(untimed),
                untimed=[f"{r['inst']}/{r['pin']} ({r['master']}): setup {r['setup']}, "
                         f"hold {r['hold']}" for r in untimed],
                # by instance: an enable flip-flop has two data pins (D and DE)
                flipflops=dict(sorted(Counter(m for _, m in {(r["inst"], r["master"])
                                                             for r in regs}).items())))


def decks(results: Path, out: Path, top: str) -> dict:
    """Items of both kit KLayout decks and errors of Magic's drc(full) on a copy of
    6_final.gds with its pins drawn as metal (orfs/layout.py, pins_to_drawing)."""
    src = results / "6_final.gds"
    if not src.is_file():
        raise ToolError(f"no final GDS {src}")
    out.mkdir(parents=True, exist_ok=True)
    gds = out / f"{top}.gds"
    shutil.copyfile(src, gds)
    pins_to_drawing(gds, top)
    runs = {"sky130A.lydrc": lambda: len(klayout_drc(gds, out / "lydrc")),
            "sky130A_mr.drc": lambda: len(mr_drc(gds, out / "mr", top=top)),
            "Magic drc(full)": lambda: drc_magic(out, gds, top)}
    # each deck runs on one core; on gcd the KLayout ones take minutes each
    with ThreadPoolExecutor(max_workers=min(len(runs), len(os.sched_getaffinity(0)))) as pool:
        futures = {name: pool.submit(fn) for name, fn in runs.items()}
        return {name: f.result() for name, f in futures.items()}


def failures(r: dict) -> list:
    """Every reason the run fails, each naming what; empty when it passes. A figure that
    is missing fails like a wrong one."""
    bad = []
    if r.get("route_violations") != 0:
        bad.append(f"router: {r.get('route_violations')} violations (limit 0)")
    supply = r.get("supply") or {}
    if sorted(supply.values()) != ["GROUND", "POWER"]:
        bad.append(f"supply nets {supply or 'none'}: not one power and one ground net")
    for net in supply:
        verdict = (r.get("pgrid") or {}).get(net)
        if verdict != "ok":
            bad.append(f"check_power_grid {net}: {verdict or 'no verdict'}")
    bad += [f"rails: {placement_line(p)}" for p in r.get("multi_row", []) if not p["ok"]]
    t = r.get("timing") or {}
    if not t.get("registers"):
        bad.append("no register data pin found")
    bad += [f"untimed register pin {u}" for u in t.get("untimed", [])]
    if r.get("lvs_ok") is not True:
        bad.append(f"LVS: {r.get('lvs', 'no verdict')}")
    for deck, items in (r.get("decks") or {}).items():
        if items != 0:
            bad.append(f"DRC {deck}: {items} items (limit 0)")
    return bad


def check(with_decks=False) -> dict:
    results, reports = Path(env("RESULTS_DIR")), Path(env("REPORTS_DIR"))
    logs, objects = Path(env("LOG_DIR")), Path(env("OBJECTS_DIR"))
    top = env("DESIGN_NAME")
    r = {"design": top}
    r["route_violations"] = route_violations(reports / "5_route_drc.rpt",
                                             router_count(logs / "5_2_route.log"))
    fin = final_state(objects / "ec_check")
    r.update(supply=fin["supply"], pgrid=fin["pgrid"], parasitics=fin["parasitics"])
    ground = [n for n, k in fin["supply"].items() if k == "GROUND"]
    power = [n for n, k in fin["supply"].items() if k == "POWER"]
    def_path = results / "6_final.def"
    if not def_path.is_file():
        raise ToolError(f"no final DEF {def_path}")
    r["instances"] = instance_counts(def_path)
    masters = multi_row_masters(env("ADDITIONAL_LEFS").split())
    r["multi_row"] = (double_height_placement(def_path, masters, ground[0], power[0],
                                              env("PLACE_SITE"))
                      if len(ground) == 1 and len(power) == 1 else [])
    r["timing"] = timing(fin["regs"])
    core = fin["core_area"]
    r["figures"] = dict(logic_area_um2=fin["logic_area"], core_area_um2=core,
                        utilization=fin["logic_area"] / core if core else None,
                        worst_slack_ns=fin["ws"], tns_ns=fin["tns"], power_w=fin["power"],
                        timed_register_endpoints=r["timing"]["timed"],
                        flipflops=r["timing"]["flipflops"])
    ok, why = ec_lvs(results, objects / "ec_lvs", top, flow_lefs(), env("EC_SPICE").split())
    r["lvs_ok"], r["lvs"] = ok, why
    if with_decks:
        r["decks"] = decks(results, objects / "ec_decks", top)
    r["failures"] = failures(r)
    r["pass"] = not r["failures"]
    return r


def report_lines(r: dict) -> list:
    f, t = r["figures"], r["timing"]
    lines = [f"ec-check {r['design']}: {'PASS' if r['pass'] else 'FAIL'}",
             f"instances             {r['instances']['total']} ({r['instances']['logic']} logic, "
             f"{r['instances']['tap']} tap, {r['instances']['fill']} fill)",
             f"router violations     {r['route_violations']}",
             *[f"check_power_grid      {n} ({k}) {r['pgrid'].get(n, 'no verdict')}"
               for n, k in r["supply"].items()],
             f"multi-row instances   {len(r['multi_row'])}, "
             f"{sum(not p['ok'] for p in r['multi_row'])} wrong",
             f"register data pins    {t['registers']}, {t['timed']} timed "
             f"(setup and hold), by cell: {t['flipflops']}",
             f"logic / core area     {f['logic_area_um2']:.1f} / {f['core_area_um2']:.1f} um2 "
             f"(utilization {f['utilization']:.3f})",
             f"worst slack / TNS     {f['worst_slack_ns']:.3f} / {f['tns_ns']:.3f} ns "
             f"({r['parasitics']} parasitics)",
             f"power                 {f['power_w']:.4e} W",
             f"LVS                   {r['lvs']}",
             *[f"DRC {d:<17} {n}" for d, n in (r.get("decks") or {}).items()],
             *[f"  fails: {x}" for x in r["failures"]]]
    return lines


@kit.main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--decks", action="store_true", help="also run both kit KLayout decks")
    a = ap.parse_args(argv)
    reports = Path(env("REPORTS_DIR"))
    for f in ("ec_check.json", "ec_check.txt"):
        (reports / f).unlink(missing_ok=True)
    try:
        r = check(a.decks)
    except ToolError as e:
        print(f"ec-check: FAIL: {e}", file=sys.stderr)
        return 1
    (reports / "ec_check.json").write_text(json.dumps(r, indent=1) + "\n")
    lines = report_lines(r)
    (reports / "ec_check.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
