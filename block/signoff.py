"""Sign-off of a routed block: one program for any block folder.

    python -m block.signoff BLOCK_DIR [--work DIR] [--report FILE]

A block folder is an OpenROAD-flow-scripts design of the library (blocks/release1/ is
the first): its Verilog, constraint.sdc, config.mk (which includes orfs/ectype_ring.mk,
the recipe a user includes), timing.toml (the timing spec) and stimulus.txt (what the
extracted block is driven with and must do). Stages, each timed; a stage that cannot run
is a failure naming it, and the stages after the flow need the flow:
  flow     $FLOW_HOME/Makefile `finish` on BLOCK_DIR/config.mk, platform sky130hd, in the
           work folder (default build/blocks/<design>), NUM_CORES = this process's cores
  check    the recipe's `make ec-check EC_DECKS=1` (orfs/check.py): router 0 violations,
           check_power_grid on both supply nets, ground, power, ground under every
           double-height instance, LVS of 6_final.gds (Magic extraction, netgen with the
           kit's setup, no property errors), Magic drc(full), sky130A.lydrc (front-end
           rules on) and sky130A_mr.drc (feol, beol, offgrid) on the merged GDS, 0 items
  census   every single-height row of 6_final.def holds a kit tap, a kit fill cell and a
           kit inverter (the mission's Template: "Kit tap, fill and inverter cells are
           used in every row")
  timing   block/timing.py: OpenROAD's timer at each corner of timing.toml, parasitics
           extracted with that corner's OpenRCX rule file, the kit's and the library's
           Liberty of that corner; the SDC, derates, limits and corner-RC pairs the flow
           used compared with the spec
  sim      block/sim.py: ngspice on the Magic-extracted netlist with parasitic
           capacitances at tt and ss, each sample compared with Icarus on 6_final.v
  cross    block/arrivals.py: the timer's clock-to-output arrival of every clocked
           output, rise and fall, at tt and ss under the bench's load and edge, against
           the greatest delay the extracted simulation shows for it
Writes WORK/block_signoff.json and .txt (and the report file, with --report); exit 0
when every check passes, 1 otherwise, 3 (`nokit: ...`) without the kit.
"""
import argparse
import json
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

from block import arrivals, sim, timing
from common import kit
from common.paths import BUILD, REPO
from common.run import ToolError, cpu_seconds
from orfs.defread import cell_counts, def_rows
from orfs.run import cores, ec_check, flow, flow_dir

STAGES = ("flow", "check", "census", "timing", "sim", "cross")


def design_name(block_dir: Path) -> str:
    """DESIGN_NAME of the block's config.mk (one `export DESIGN_NAME = name` line)."""
    cfg = Path(block_dir) / "config.mk"
    if not cfg.is_file():
        raise ToolError(f"{block_dir}: no config.mk (a block folder holds its ORFS config)")
    names = re.findall(r"^\s*export\s+DESIGN_NAME\s*[:?]?=\s*(\S+)\s*$", cfg.read_text(), re.M)
    if len(names) != 1:
        raise ToolError(f"{cfg}: {len(names)} DESIGN_NAME lines, not one")
    return names[0]


def block_cells(block_dir: Path) -> list:
    """The library cells the block names in its config.mk (EC_CELLS, one line), whose
    views the recipe reads; a block that names none uses every cell (the recipe's
    default): None."""
    found = re.findall(r"^\s*(?:export\s+)?EC_CELLS\s*[:?]?=(.*)$",
                       (Path(block_dir) / "config.mk").read_text(), re.M)
    if len(found) > 1:
        raise ToolError(f"{block_dir}/config.mk: {len(found)} EC_CELLS lines, not one")
    return found[0].split() if found else None


def census_failures(c: dict) -> list:
    """Every single-height row must hold a kit tap, a fill cell and a kit inverter; a
    census with no rows, or without one of the three lists, fails too."""
    bad = [] if c.get("rows") else ["census: no single-height row in the DEF"]
    for kind in ("tap", "fill", "inverter"):
        rows = c.get(f"rows_without_{kind}")
        if rows is None:
            bad.append(f"census: rows without {kind} not counted")
        bad += [f"census: row {row} has no kit {kind}" for row in rows or []]
    return bad


def die_and_core(def_path: Path) -> dict:
    """Die box (DIEAREA) and the core box (the extent of the single-height rows) in um."""
    text = def_path.read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    die = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                    text, re.M)
    rows = [r for r in def_rows(text) if r["site"] == "unithd"]
    if not (units and die and rows):
        raise ToolError(f"{def_path}: no UNITS, DIEAREA or unithd ROW")
    u = int(units.group(1))
    x0, y0, x1, y1 = (int(v) / u for v in die.groups())
    row_h = round(2.72 * u)
    core = (min(r["x"] for r in rows) / u, min(r["y"] for r in rows) / u,
            max(r["x"] + r["count"] * r["step"] for r in rows) / u,
            (max(r["y"] for r in rows) + row_h) / u)
    return dict(die_um=[round(x1 - x0, 3), round(y1 - y0, 3)],
                core_um=[round(core[2] - core[0], 3), round(core[3] - core[1], 3)])


def masters(def_path: Path) -> dict:
    """Instances of 6_final.def by master cell."""
    text = def_path.read_text()
    comp = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not comp:
        raise ToolError(f"{def_path}: no COMPONENTS section")
    return dict(sorted(Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", comp.group(1), re.M)).items()))


def commit() -> str:
    """The checkout's commit, with '+changes' when the work tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=REPO,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=REPO,
                           capture_output=True, text=True).stdout.strip()
    return head + ("+changes" if dirty else "")


class Stages:
    """Runs the stages in order, timing each (wall and CPU of this process and its
    children); a stage that raises ToolError is a failure naming it."""

    def __init__(self):
        self.times, self.failures = {}, []

    def run(self, name, fn, *a, **k):
        t, c = time.monotonic(), cpu_seconds()
        try:
            return fn(*a, **k)
        except ToolError as e:
            self.failures.append(f"{name}: could not run: {e}")
            return None
        finally:
            # a stage of two steps (timing: its spec, then its runs) adds them up
            s = self.times.setdefault(name, dict(wall=0.0, cpu=0.0))
            s["wall"] = round(s["wall"] + time.monotonic() - t, 1)
            s["cpu"] = round(s["cpu"] + cpu_seconds() - c, 1)


def signoff(block_dir: Path, work: Path) -> dict:
    block_dir, work = Path(block_dir).resolve(), Path(work).resolve()
    design = design_name(block_dir)
    st = Stages()
    r = dict(design=design, block=str(block_dir.relative_to(REPO)
                                       if block_dir.is_relative_to(REPO) else block_dir),
             commit=commit(), cores=cores(), work=str(work))
    f = st.run("flow", flow, design, work, config=block_dir / "config.mk")
    if f is not None:
        results = flow_dir(work, "results", design)
        config = block_dir / "config.mk"
        r["check"] = st.run("check", ec_check, design, work, config, decks=True)
        if r["check"] is not None:
            st.failures += [f"check: {x}" for x in r["check"]["failures"]]
        def_path = results / "6_final.def"
        counts = st.run("census", cell_counts, def_path)
        if counts is not None:
            r["census"] = counts
            r["masters"] = masters(def_path)
            r.update(die_and_core(def_path))
            st.failures += census_failures(counts)
        spec = st.run("timing", timing.read_spec, block_dir / "timing.toml")
        if spec is not None:
            r["timing"] = st.run("timing", timing.corner_timing, work, design, spec,
                                 work / "timing")
            if r["timing"] is not None:
                st.failures += [f"timing: {x}" for x in r["timing"]["failures"]]
        r["sim"] = st.run("sim", sim.simulate, work, design, block_dir, work / "sim")
        if r["sim"] is not None:
            st.failures += [f"sim: {x}" for x in r["sim"]["failures"]]
            r["cross"] = st.run("cross", arrivals.cross_check, work, design, block_dir,
                                work / "sim", work / "cross")
            if r["cross"] is not None:
                st.failures += [f"cross: {x}" for x in r["cross"]["failures"]]
    r["stage_seconds"] = st.times
    r["failures"] = st.failures
    r["pass"] = not st.failures and all(s in st.times for s in STAGES)
    if not r["pass"] and not st.failures:
        r["failures"] = [f"stage {s} did not run" for s in STAGES if s not in st.times]
    return r


def ns(v) -> str:
    return "none" if v is None else f"{v:.3f}"


def report_lines(r: dict) -> list:
    """The sign-off as Markdown: what reports/block_r1.md holds."""
    chk, cen, tim, simr = (r.get(k) or {} for k in ("check", "census", "timing", "sim"))
    fig = chk.get("figures") or {}
    lines = [f"# Block {r['design']}: sign-off",
             "",
             f"Made by `python -m block.signoff {r['block']}` at commit {r['commit']}, "
             f"{r['cores']} cores; {'PASS' if r['pass'] else 'FAIL'}.",
             ""]
    if "die_um" in r:
        lines += [f"- die {r['die_um'][0]:.2f} x {r['die_um'][1]:.2f} um "
                  f"({r['die_um'][0] * r['die_um'][1]:.1f} um2), core {r['core_um'][0]:.2f} x "
                  f"{r['core_um'][1]:.2f} um ({r['core_um'][0] * r['core_um'][1]:.1f} um2), "
                  f"{cen['rows']} single rows",
                  f"- utilization {fig.get('utilization', 0):.3f} (cells other than tap and "
                  f"fill: {fig.get('logic_area_um2', 0):.1f} um2)" if fig else "- utilization: no check",
                  "", "| cell | instances |", "|---|---|",
                  *[f"| {m} | {n} |" for m, n in r["masters"].items()], "",
                  "| row | kit taps | fill cells | kit inverters |", "|---|---|---|---|",
                  *[f"| {row} | {c['tap']} | {c['fill']} | {c['inverter']} |"
                    for row, c in cen["census"].items()], ""]
    if chk:
        lines += [f"- router violations {chk['route_violations']}; check_power_grid "
                  + ", ".join(f"{n} {chk['pgrid'].get(n, 'no verdict')}" for n in chk["supply"]),
                  f"- double-height instances {len(chk['multi_row'])}, "
                  f"{sum(not p['ok'] for p in chk['multi_row'])} off their rails",
                  f"- LVS: {chk['lvs']}",
                  *[f"- DRC {d}: {n}" for d, n in (chk.get("decks") or {}).items()], ""]
    if tim:
        lines += ["| corner | Liberty | RC rules | worst setup slack ns | worst hold slack ns "
                  "| shift-register hold slack ns |", "|---|---|---|---|---|---|",
                  *[f"| {c} | {v.get('corner_lib', '')} | {v.get('rc_file', '')} | "
                    f"{ns(v.get('setup_ws'))} | {ns(v.get('hold_ws'))} | {ns(v.get('chain_hold_ws'))} |"
                    for c, v in tim.get("corners", {}).items()], ""]
    if simr:
        lines += [f"- {line}" for line in simr.get("summary", [])] + [""]
    cross = r.get("cross") or {}
    if cross:
        lines += ["The timer's clock-to-output arrival of each clocked output under the "
                  "bench's load and edge, against the greatest delay of the extracted "
                  f"simulation (block/arrivals.py: within {100 * arrivals.REL_TOL:g} % or "
                  f"{1000 * arrivals.ABS_TOL_NS:g} ps):", "",
                  "| corner | sense | ports | timer ns | simulation, greatest ns | difference |",
                  "|---|---|---|---|---|---|"]
        for c, ports in cross["corners"].items():
            for sense in ("rise", "fall"):
                rows = [v[sense] for v in ports.values()
                        if v.get(sense, {}).get("timer") is not None
                        and v[sense].get("sim_max") is not None]
                if not rows:
                    continue
                t = [v["timer"] for v in rows]
                m = [v["sim_max"] for v in rows]
                d = [100 * (v["timer"] / v["sim_max"] - 1) for v in rows]
                lines.append(f"| {c} | {sense} | {len(rows)} | {min(t):.3f} to {max(t):.3f} | "
                             f"{min(m):.3f} to {max(m):.3f} | {min(d):+.1f} to {max(d):+.1f} % |")
        lines.append("")
    lines += ["| stage | wall s | CPU s |", "|---|---|---|",
              *[f"| {s} | {t['wall']:.1f} | {t['cpu']:.1f} |" for s, t in r["stage_seconds"].items()],
              ""]
    lines += [f"- fails: {x}" for x in r["failures"]]
    return lines


@kit.main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("block", type=Path, help="a block folder, e.g. blocks/release1")
    ap.add_argument("--work", type=Path, help="work folder (default build/blocks/<design>)")
    ap.add_argument("--report", type=Path, help="write the Markdown report here too")
    a = ap.parse_args(argv)
    try:
        work = a.work or BUILD / "blocks" / design_name(a.block)
        r = signoff(a.block, work)
    except ToolError as e:
        print(f"block.signoff: FAIL: {e}", file=sys.stderr)
        return 1
    text = "\n".join(report_lines(r)) + "\n"
    Path(r["work"], "block_signoff.json").write_text(json.dumps(r, indent=1) + "\n")
    Path(r["work"], "block_signoff.md").write_text(text)
    if a.report:
        a.report.write_text(text)
    print(text, end="")
    return 0 if r["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
