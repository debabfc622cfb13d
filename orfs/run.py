"""A design through OpenROAD-flow-scripts with the library's recipe, then the recipe's checks.

    python -m orfs.run ec_cells [--decks] [--work DIR]   the test design of every cell
    python -m orfs.run gcd [--decks] [--work DIR]        ORFS's gcd with the include line
    python -m orfs.run gcd --shipped [--work DIR]        ORFS's gcd as shipped: its figures

Each run has a work folder of its own (default build/orfs/<design>[_shipped]), emptied
first; ORFS's files are used in place (gcd's config.mk is copied into the work folder
and given the include line; its Verilog and SDC stay in $FLOW_HOME). The flow runs with
NUM_CORES set to the cores this process may use (as nproc counts them). Prints the
recipe's report (orfs/check.py) and the flow's wall time; exit 0 when the checks pass.
"""
import argparse
import json
import os
import shutil
import sys
import time
from pathlib import Path

from common import kit
from common.paths import BUILD
from common.run import ToolError, run
from orfs.check import instance_counts, read_final, timing

HERE = Path(__file__).resolve().parent
RECIPE = HERE / "ectype_ring.mk"
DESIGNS = {"ec_cells": HERE / "designs" / "ec_cells" / "config.mk"}
PLATFORM = "sky130hd"


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise ToolError(f"no OpenROAD-flow-scripts Makefile in {home} (FLOW_HOME)")
    return home


def cores() -> int:
    return len(os.sched_getaffinity(0))


def gcd_config(work: Path, recipe: Path = RECIPE) -> Path:
    """ORFS's own gcd config.mk, copied into work with the one include line added."""
    shipped = flow_home() / "designs" / PLATFORM / "gcd" / "config.mk"
    if not shipped.is_file():
        raise ToolError(f"no {shipped}")
    cfg = work / "config.mk"
    cfg.write_text(shipped.read_text().rstrip("\n") + f"\n\ninclude {recipe}\n")
    return cfg


def config_of(design: str, work: Path, shipped=False) -> Path:
    if design == "gcd":
        return (flow_home() / "designs" / PLATFORM / "gcd" / "config.mk" if shipped
                else gcd_config(work))
    if design in DESIGNS and not shipped:
        return DESIGNS[design]
    raise ToolError(f"unknown design {design} (known: gcd, {', '.join(DESIGNS)}; "
                    f"--shipped is for gcd)")


def make(config: Path, work: Path, *targets, log="flow.log", env_extra=None) -> str:
    """$FLOW_HOME/Makefile on config in work; the text it printed. A failing make is a
    ToolError naming its log."""
    env = dict(os.environ, **(env_extra or {}))
    env.setdefault("EC_BUILD", str(BUILD))
    # Yosys's abc hangs where TERM is unset and TMPDIR is long (KIT-NOTES); CI has no TERM
    env.setdefault("TMPDIR", "/tmp")
    return run(["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}",
                f"WORK_HOME={work}", f"NUM_CORES={cores()}", *targets],
               cwd=work, log=log, env=env)


def flow_dir(work: Path, kind: str, design: str) -> Path:
    """ORFS's folder of one kind (results, reports, logs, objects) for design in work."""
    return work / kind / PLATFORM / design / "base"


def reports_dir(work: Path, design: str) -> Path:
    return flow_dir(work, "reports", design)


def flow(design: str, work: Path, shipped=False, env_extra=None, config=None,
         target="finish") -> dict:
    """Verilog to 6_final.gds (or to target) in an emptied work folder, from the design's
    config (or config, another file of the same design); returns the config used and
    the wall time."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    config = config or config_of(design, work, shipped)
    t = time.monotonic()
    make(config, work, target, env_extra=env_extra)
    return dict(config=config, seconds=round(time.monotonic() - t, 1))


def ec_check(design: str, work: Path, config: Path, decks=False, env_extra=None) -> dict:
    """`make ec-check` of the recipe on a finished run: its JSON report. A run of the
    check that wrote no report (it could not read something) is a ToolError."""
    report = reports_dir(work, design) / "ec_check.json"
    report.unlink(missing_ok=True)
    try:
        make(config, work, "ec-check", *(["EC_DECKS=1"] if decks else []),
             log="ec_check.log", env_extra=env_extra)
    except ToolError as e:
        if not report.is_file():
            raise ToolError(f"ec-check wrote no report: {e}")
    if not report.is_file():
        raise ToolError(f"ec-check exited 0 but wrote no report {report}")
    return json.loads(report.read_text())


def shipped_figures(design: str, work: Path, config: Path) -> dict:
    """The figures of a run without the recipe: orfs/final_check.tcl through ORFS's own
    `make run`, read as ec-check reads them (the recipe's other checks need its cells)."""
    text = make(config, work, "run", f"RUN_SCRIPT={HERE / 'final_check.tcl'}",
                "RUN_LOG_NAME_STEM=ec_final_check", log="ec_final_check.log")
    fin = read_final(text, work / "ec_final_check.log")
    t = timing(fin["regs"])
    core = fin["core_area"]
    return dict(instances=instance_counts(flow_dir(work, "results", design) / "6_final.def"),
                logic_area_um2=fin["logic_area"], core_area_um2=core,
                utilization=fin["logic_area"] / core, worst_slack_ns=fin["ws"], tns_ns=fin["tns"],
                power_w=fin["power"], timed_register_endpoints=t["timed"],
                registers=t["registers"], flipflops=t["flipflops"])


@kit.main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("design", help="ec_cells or gcd")
    ap.add_argument("--work", type=Path, help="work folder (default build/orfs/<design>)")
    ap.add_argument("--decks", action="store_true", help="run both kit KLayout decks too")
    ap.add_argument("--shipped", action="store_true", help="gcd as shipped, without the recipe")
    a = ap.parse_args(argv)
    work = (a.work or BUILD / "orfs" / (a.design + ("_shipped" if a.shipped else ""))).resolve()
    try:
        f = flow(a.design, work, a.shipped)
        if a.shipped:
            fig = shipped_figures(a.design, work, f["config"])
            print(json.dumps(fig, indent=1))
            ok = True
        else:
            t = time.monotonic()
            r = ec_check(a.design, work, f["config"], a.decks)
            f["check_seconds"] = round(time.monotonic() - t, 1)
            print((reports_dir(work, a.design) / "ec_check.txt").read_text(), end="")
            ok = r["pass"]
    except ToolError as e:
        print(f"orfs.run {a.design}: FAIL: {e}", file=sys.stderr)
        return 1
    checks = f", ec-check {f['check_seconds']:.0f} s" if "check_seconds" in f else ""
    print(f"flow {a.design}{' (as shipped)' if a.shipped else ''}: {f['seconds']:.0f} s"
          f"{checks} on {cores()} cores, work folder {work}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
