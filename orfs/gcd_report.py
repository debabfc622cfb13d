"""ORFS's own gcd (sky130hd) as shipped and with the library's recipe, side by side.

    python -m orfs.gcd_report          (make orfs-gcd)

Runs both flows to 6_final.gds, one after the other, each in its own work folder under
build/orfs/ (orfs/run.py): as shipped, then with the one include line and the recipe's
checks, both KLayout decks and Magic's drc(full) included; Magic also runs on the
as-shipped GDS, whose count the run with the library must not exceed. Writes reports/orfs_gcd.md and reports/orfs_gcd.json
(the as-shipped figures there are what the tests compare the recipe's gcd run with),
naming the commit and the tools' versions that made them. Exit 1 when a check fails.
"""
import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

from common import kit
from common.paths import BUILD, REPORTS, REPO
from common.run import ToolError
from orfs.layout import drc_magic, pins_to_drawing
from orfs.run import cores, ec_check, flow, flow_dir, flow_home, shipped_figures

REPORT_MD = REPORTS / "orfs_gcd.md"
REPORT_JSON = REPORTS / "orfs_gcd.json"


def commit() -> str:
    """The commit the run was made from, marked when the work tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=REPO,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def tool_versions() -> dict:
    """What identifies the flow here: ORFS has no version file or git in $FLOW_HOME, so
    its Makefile and variables.yaml are named by their SHA-1, beside the tools' own."""
    def out(cmd):
        p = subprocess.run(cmd, capture_output=True, text=True)
        return (p.stdout or p.stderr).strip().splitlines()[0] if (p.stdout or p.stderr) else "?"

    home = flow_home()
    sha = {f: hashlib.sha1((home / f).read_bytes()).hexdigest()[:12]
           for f in ("Makefile", "scripts/variables.yaml")}
    return {"FLOW_HOME": str(home), "sha1": sha, "openroad": out(["openroad", "-version"]),
            "yosys": out(["yosys", "-V"])}


def row(name, a, b, fmt="{}"):
    return f"| {name} | {fmt.format(a)} | {fmt.format(b)} |"


def markdown(rep: dict) -> str:
    s, r = rep["shipped"], rep["recipe"]
    rf, chk = r["figures"], r
    ffs = lambda d: ", ".join(f"{k} x{v}" for k, v in d.items())
    insts = lambda c: f"{c['logic']}, {c['tap']}, {c['fill']} ({c['total']})"
    v = rep["versions"]
    lines = [
        "# ORFS's gcd with and without the library",
        "",
        f"Made by `make orfs-gcd` (`python -m orfs.gcd_report`) at commit {rep['commit']}, "
        f"on {rep['cores']} cores, with OpenROAD-flow-scripts in {v['FLOW_HOME']} (Makefile "
        f"sha1 {v['sha1']['Makefile']}, scripts/variables.yaml sha1 "
        f"{v['sha1']['scripts/variables.yaml']}; OpenROAD {v['openroad']}; {v['yosys']}).",
        "The design is $FLOW_HOME/designs/sky130hd/gcd as shipped (its 1.1 ns clock, "
        "CORE_UTILIZATION 40, OPENROAD_HIERARCHICAL 1); the second column adds only the "
        "line `include orfs/ectype_ring.mk` to a copy of its config.mk. Figures from "
        "6_final.odb with 6_final.spef (orfs/final_check.tcl): logic area is every "
        "instance but fill and tap cells; utilization is logic over core area; register "
        "data pins are all_registers -data_pins (an enable flip-flop has two), timed when "
        "both their setup and hold slack are finite. At this clock the kit-only run "
        "already misses setup: compare the columns, not against zero.",
        "",
        "| | as shipped | with the library |",
        "|---|---|---|",
        row("instances: logic, tap, fill (total)", insts(s["instances"]),
            insts(r["instances"])),
        row("flip-flops by cell", ffs(s["flipflops"]), ffs(rf["flipflops"])),
        row("logic area (um2)", s["logic_area_um2"], rf["logic_area_um2"], "{:.1f}"),
        row("core area (um2)", s["core_area_um2"], rf["core_area_um2"], "{:.1f}"),
        row("utilization", s["utilization"], rf["utilization"], "{:.3f}"),
        row("worst setup slack (ns)", s["worst_slack_ns"], rf["worst_slack_ns"], "{:.3f}"),
        row("TNS (ns)", s["tns_ns"], rf["tns_ns"], "{:.3f}"),
        row("timed register data pins", f"{s['timed_register_endpoints']} of {s['registers']}",
            f"{chk['timing']['timed']} of {chk['timing']['registers']}"),
        row("power (mW)", s["power_w"] * 1e3, rf["power_w"] * 1e3, "{:.3f}"),
        row("flow wall time, Verilog to 6_final.gds (s)", s["seconds"], r["seconds"], "{:.0f}"),
        "",
        f"The recipe's checks on the run with the library "
        f"({'PASS' if not rep['failures'] else 'FAIL'}; Magic's drc(full) finds "
        f"{s['magic_drc']} errors in the as-shipped run too, so the run with the library "
        f"must have no more; the rules are listed below):",
        "",
        f"- router violations: {chk['route_violations']}",
        *[f"- check_power_grid {n}: {chk['pgrid'].get(n)}" for n in chk["supply"]],
        f"- multi-row instances: {len(chk['multi_row'])}, each with ground, power, ground "
        f"rails under its bottom, middle and top edges: "
        f"{'yes' if all(p['ok'] for p in chk['multi_row']) else 'NO'}",
        f"- LVS (ec-lvs, netgen): {chk['lvs']}",
        *[f"- {d}: {n} items" for d, n in chk.get("decks", {}).items()],
        *[f"- fails: {f}" for f in rep["failures"]],
        "",
        "Magic's drc(full) on each run's 6_final.gds, by rule: as shipped "
        f"{'; '.join(s['magic_rules']) or 'none'}; with the library "
        f"{'; '.join(r['magic_rules']) or 'none'}.",
        "",
    ]
    return "\n".join(lines)


def shipped_magic(work: Path):
    """Magic's drc(full) errors on the as-shipped 6_final.gds, counted as for the recipe's
    run (a copy with its pins drawn as metal), and its rule lines."""
    src = flow_dir(work, "results", "gcd") / "6_final.gds"
    if not src.is_file():
        raise ToolError(f"no final GDS {src}")
    out = flow_dir(work, "objects", "gcd") / "ec_magic"
    out.mkdir(parents=True, exist_ok=True)
    gds = out / "gcd.gds"
    shutil.copyfile(src, gds)
    pins_to_drawing(gds, "gcd")
    return drc_magic(out, gds, "gcd"), magic_rules(out)


def magic_rules(folder: Path) -> list:
    """The rule lines ("why: count") Magic's DRC wrote into folder/magic_drc.txt."""
    f = folder / "magic_drc.txt"
    if not f.is_file():
        raise ToolError(f"no Magic DRC list {f}")
    return [l for l in f.read_text().splitlines() if l.strip()]


def verdict(rep: dict) -> list:
    """What fails on gcd with the library: the recipe's checks, except that Magic's
    drc(full), which finds errors in the as-shipped gcd too, must find no more than there."""
    r, s = rep["recipe"], rep["shipped"]
    bad = [f for f in r["failures"] if not f.startswith("DRC Magic")]
    magic = r.get("decks", {}).get("Magic drc(full)")
    if magic is None or magic > s["magic_drc"]:
        bad.append(f"Magic drc(full): {magic} errors with the library, {s['magic_drc']} as shipped")
    return bad


@kit.main_guard
def main(argv=None):
    made_at = commit()      # before the runs: the code that makes the figures
    try:
        w_s, w_r = BUILD / "orfs" / "gcd_shipped", BUILD / "orfs" / "gcd"
        f_s = flow("gcd", w_s, shipped=True)
        magic, rules = shipped_magic(w_s)
        shipped = dict(shipped_figures("gcd", w_s, f_s["config"]), seconds=f_s["seconds"],
                       magic_drc=magic, magic_rules=rules)
        f_r = flow("gcd", w_r)
        recipe = dict(ec_check("gcd", w_r, f_r["config"], decks=True), seconds=f_r["seconds"],
                      magic_rules=magic_rules(flow_dir(w_r, "objects", "gcd") / "ec_decks"))
    except ToolError as e:
        print(f"orfs.gcd_report: FAIL: {e}", file=sys.stderr)
        return 1
    rep = dict(commit=made_at, cores=cores(), versions=tool_versions(), shipped=shipped,
               recipe=recipe)
    rep["failures"] = verdict(rep)
    REPORT_JSON.write_text(json.dumps(rep, indent=1) + "\n")
    REPORT_MD.write_text(markdown(rep))
    print(REPORT_MD.read_text())
    return 0 if not rep["failures"] else 1


if __name__ == "__main__":
    sys.exit(main())
