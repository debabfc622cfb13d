"""A cell's Liberty stage at two commits: the CPU seconds of each part at each corner, and
how far each entry type moved (reports/liberty_speed.md).

    python -m bench.liberty_speed run TREE OUT CELL ... [--commit C]
        the stages compile, extract and liberty (check mode: the committed library files
        of TREE are compared) of each cell, one after another, with the code of TREE (a
        checkout of the commit to measure, or `git archive C` unpacked: --commit names
        it), into OUT/CELL; the commit goes to OUT/commit.txt
    python -m bench.liberty_speed report BEFORE AFTER [--cells CELL ...] [--report FILE]
        the report from such folders (prints it; --report writes it); BEFORE and AFTER
        may each name several runs of one commit, comma-separated: each CPU figure is
        then the least over them (another job on the machine only adds CPU seconds to
        the same work), with every run's stage total beside it

Parts, each the CPU seconds of one ngspice session as the stage's data records them
(build/CELL/liberty_CORNER/data.json): the characterizer's 82-point batch session
(char), the setup and hold tables (constraints, with its transients) and the clock's
pulse widths (pulse widths, with its transients); the stage's own CPU seconds (its
process and every process it ran, the three corners and the comparisons with the
committed files: stage_times.txt). Entries: views/lib_moves.py on each corner's fresh
Liberty of the two folders, per entry type the largest change and its use of the
regeneration rule (1 % or 0.5 ps, views/lib_compare.py; above 1 is an entry off).
Counts and figures only: nothing here is a gate.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from common.kit import LIB_CORNERS
from harness.timing import HELD
from views import lib_moves, libread

CORNERS = tuple(LIB_CORNERS)
GOAL = 150.0      # s: a flip-flop's Liberty stage for the three corners (issue 48, item 4)
RUN = """
import sys
from pathlib import Path
from signoff.cell import Signoff
s = Signoff(sys.argv[1], out=Path(sys.argv[2]))
s.run(only=["compile", "extract", "liberty"])
"""


def run(tree, out, cells, commit=None):
    """The stages of each cell with TREE's code into OUT/CELL (its tools under this
    process's CPU set and job slots)."""
    tree, out = Path(tree).resolve(), Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    commit = commit or subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=tree,
                                      capture_output=True, text=True).stdout.strip()
    (out / "commit.txt").write_text((commit or "unknown") + "\n")
    (out / "cores.txt").write_text(",".join(map(str, sorted(os.sched_getaffinity(0)))) + "\n")
    env = dict(os.environ, PYTHONPATH=str(tree), EC_BUILD=str(out))
    for cell in cells:
        p = subprocess.run([sys.executable, "-c", RUN, cell, str(out / cell)], cwd=tree,
                           env=env, text=True, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        (out / f"{cell}.log").write_text(p.stdout)
        if p.returncode:
            print(f"liberty_speed: {cell} failed (see {out / f'{cell}.log'})", file=sys.stderr)
            return 1
    return 0


def cores_of(folders):
    """The CPU sets the runs had (cores.txt), as 'cores 2,3; cores 0,1', or 'not recorded'
    for a folder of an older run."""
    got = []
    for f in folders:
        path = Path(f) / "cores.txt"
        got.append(f"cores {path.read_text().strip()}" if path.exists() else "not recorded")
    return "; ".join(got)


def stage_cpu(folder, cell):
    """The liberty stage's CPU seconds (stage_times.txt), or None."""
    path = Path(folder) / cell / "stage_times.txt"
    for line in path.read_text().splitlines() if path.exists() else []:
        f = line.split()
        if f[:1] == ["liberty"]:
            return float(f[2])
    return None


def parts(folder, cell, corner):
    """{part: (CPU seconds, transients or None)} of one corner's data."""
    d = json.loads((Path(folder) / cell / f"liberty_{corner}" / "data.json").read_text())
    out = {"char": (d["char"]["cpu_seconds"], None)}
    for key, name in (("constraints", "constraints"), ("pulse_width", "pulse widths")):
        if d.get(key):
            out[name] = (d[key]["cpu_seconds"], d[key]["transients"])
    return out


def least_parts(folders, cell, corner):
    """parts() with each part's least CPU over the runs in folders (transients: the
    first run's; a run of the same code makes the same)."""
    runs = [parts(f, cell, corner) for f in folders]
    return {k: (min(r[k][0] for r in runs), v[1]) for k, v in runs[0].items()}


LOGS = {"char": "char.log", "constraints": "constraints/constraints.log",
        "pulse widths": "pulse_width/pulse_width.log"}


def time_points(folder, cell, corner, part):
    """The time points ngspice kept in one session (the sum of its 'No. of Data Rows'
    lines: its work, which the machine's load does not change), or None without a log."""
    path = Path(folder) / cell / f"liberty_{corner}" / LOGS[part]
    if not path.exists():
        return None
    return sum(int(m.group(1)) for m in re.finditer(r"No\. of Data Rows : (\d+)",
                                                     path.read_text()))


def held(folder, cell, corner):
    """The largest difference (V) of a restarted transient from its reference at its check
    (harness/timing.py held) in one corner's constraint and pulse-width data, or None
    where nothing restarted (data of code without restarts)."""
    d = json.loads((Path(folder) / cell / f"liberty_{corner}" / "data.json").read_text())
    got = [sw["held"] for sw in (d.get("constraints") or {}).get("sweeps", []) if "held" in sw]
    got += [p["held"] for sw in (d.get("pulse_width") or {}).get("sweeps", [])
            for p in sw["points"] if "held" in p]
    return max(got) if got else None


def after_capture(folder, cell, corner):
    """(simulated ns, of them after the capturing clock edge) of the constraint session's
    transients that measure Q before that edge (the probes and the swept points; its log:
    each tran line's end, its qpre measure's time), or None without a log."""
    path = Path(folder) / cell / f"liberty_{corner}" / "constraints" / "constraints.log"
    if not path.exists():
        return None
    total = after = 0.0
    end = None
    for line in path.read_text().splitlines():
        m = re.fullmatch(r"tran \S+n (\S+)n 0 \S+n", line.strip())
        if m:
            end = float(m.group(1))
        elif line.startswith("meas tran qpre find v(q) at=") and end is not None:
            total += end
            after += end - float(line.split("at=")[1].rstrip("n"))
            end = None
    return total, after


def fresh(folder, cell, corner):
    return Path(folder) / cell / f"{cell}__{LIB_CORNERS[corner]}.lib"


def entry_moves(before, after, cell):
    """{entry type: the largest over the corners of lib_moves' row}."""
    out = {}
    for c in CORNERS:
        t = lib_moves.moves(libread.load(fresh(before, cell, c)),
                            libread.load(fresh(after, cell, c)), cell)
        for kind, r in t.items():
            o = out.setdefault(kind, {"n": 0, "abs": 0.0, "rel": 0.0, "use": 0.0, "where": ""})
            o["n"] += r["n"]
            o["abs"], o["rel"] = max(o["abs"], r["abs"]), max(o["rel"], r["rel"])
            if r["use"] > o["use"] or not o["where"]:
                o["use"], o["where"] = r["use"], f"{c}: {r['where']}"
    return out


def commit_of(folder):
    path = Path(folder) / "commit.txt"
    return path.read_text().strip() if path.exists() else "unknown"


def report(befores, afters, cells, command):
    befores, afters = [Path(f) for f in befores], [Path(f) for f in afters]
    before, after = befores[0], afters[0]
    b, a = commit_of(before), commit_of(after)
    for f in befores[1:] + afters[1:]:
        if commit_of(f) != commit_of(before if f in befores else after):
            raise ValueError(f"{f}: runs of {commit_of(f)}, not of the first folder's commit")
    n = lambda fs: f"{len(fs)} run{'s' if len(fs) > 1 else ''}"
    L = [f"# The Liberty stage's CPU at {b} and at {a}", "",
         f"Made by `{command}` from the folders of `python -m bench.liberty_speed run` at "
         f"commit {b} (before, {n(befores)}) and {a} (after, {n(afters)}): each cell's "
         "stages compile, extract and liberty in check mode, one cell after the other, on "
         f"the cores each run had ({cores_of(befores + afters)}) of a machine whose other "
         "cores ran other work. The CPU "
         "seconds of the same work differ from run to run there, by up to a third for one "
         "session; each figure below is the least over the runs (another job only adds CPU "
         "seconds), and the time points ngspice kept give each session's work apart from "
         "the machine's load.", "",
         f"The goal (issue 48, item 4): a flip-flop's Liberty stage at most {GOAL:g} s of "
         "CPU for the three corners.", "",
         "## CPU seconds", "",
         "ngspice CPU of each session (transients in brackets), before -> after; the "
         "stage: its process and every process it ran, the three corners at once.", "",
         "| cell | corner | char | constraints | pulse widths |", "|---|---|---|---|---|"]
    fmt = lambda p: "-" if p is None else (f"{p[0]:.1f}" + (f" ({p[1]})" if p[1] else ""))
    for cell in cells:
        for c in CORNERS:
            pb, pa = least_parts(befores, cell, c), least_parts(afters, cell, c)
            L.append(f"| {cell} | {c} | " + " | ".join(
                f"{fmt(pb.get(k))} -> {fmt(pa.get(k))}"
                for k in ("char", "constraints", "pulse widths")) + " |")
    L += ["", "The work of each session, the time points ngspice kept (thousands; the same "
          "at every run of the same code), before -> after:", "",
          "| cell | corner | char | constraints | pulse widths |", "|---|---|---|---|---|"]
    k = lambda n: "-" if n is None else f"{n / 1e3:.0f}"
    for cell in cells:
        for c in CORNERS:
            L.append(f"| {cell} | {c} | " + " | ".join(
                f"{k(time_points(before, cell, c, p))} -> {k(time_points(after, cell, c, p))}"
                for p in ("char", "constraints", "pulse widths")) + " |")
    L += ["", "The stage (s; the least over the runs, each run in brackets):", "",
          "| cell | before | after | after / before | goal |", "|---|---|---|---|---|"]
    for cell in cells:
        sbs = [x for x in (stage_cpu(f, cell) for f in befores) if x is not None]
        sas = [x for x in (stage_cpu(f, cell) for f in afters) if x is not None]
        sb, sa = min(sbs, default=None), min(sas, default=None)
        ratio = f"{sa / sb:.2f}" if sb and sa else "-"
        goal = "-" if sa is None else ("met" if sa <= GOAL else f"not met ({sa:.0f} s)")
        each = lambda xs: " (" + ", ".join(f"{x:.1f}" for x in xs) + ")" if len(xs) > 1 else ""
        L.append(f"| {cell} | {sb or 0:.1f}{each(sbs)} | {sa or 0:.1f}{each(sas)} | {ratio} "
                 f"| {goal} |")
    checks = [(cell, c, held(after, cell, c)) for cell in cells for c in CORNERS]
    checks = [x for x in checks if x[2] is not None]
    if checks:
        worst = max(checks, key=lambda x: x[2])
        L += ["", "The largest difference of a restarted transient from its reference at its "
              f"check (harness/timing.py, limit {1e3 * HELD:g} mV): {worst[2] * 1e3:.3f} mV "
              f"({worst[0]} at {worst[1]}); by cell and corner: "
              + ", ".join(f"{c} {k} {v * 1e3:.3f}" for c, k, v in checks) + " mV."]
    shares = [(cell, c, after_capture(after, cell, c)) for cell in cells for c in CORNERS]
    shares = [x for x in shares if x[2] and x[2][0]]
    if shares:
        L += ["", f"What is left: of the time the constraint session simulates at {a} (its "
              "probes and swept points), the share after the capturing clock edge (the "
              "clock's ramp, Q's response and the method's wait to tstop = t_cap + 4 u + the "
              "ramps' excess, which no restart skips): " + ", ".join(
                  f"{c} {k} {a / s:.0%} of {s:.0f} ns" for c, k, (s, a) in shares) + "."]
    L += ["", "## Entries", "",
          "Per entry type, over the three corners: the largest change, the largest relative "
          "change and the largest use of the regeneration rule (1 % or, for delay, "
          "transition and constraint tables, 0.5 ps; views/lib_compare.py), before -> after, "
          "with the entry where that use lies. A use above 1 is an entry off.", ""]
    for cell in cells:
        t = entry_moves(before, after, cell)
        L += [f"### {cell}", "", "| entry type | entries | largest change | largest relative | "
              "largest use | where |", "|---|---|---|---|---|---|"]
        for kind in sorted(t):
            r = t[kind]
            L.append(f"| {kind} | {r['n']} | {r['abs']:.4g} | {r['rel']:.3%} | {r['use']:.3f} "
                     f"| {r['where']} |")
        off = [k for k, r in t.items() if r["use"] > 1]
        L += ["", f"Entries off: {', '.join(off) if off else 'none'}.", ""]
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("tree")
    r.add_argument("out")
    r.add_argument("cells", nargs="+")
    r.add_argument("--commit", help="the commit TREE holds (where it is no git checkout)")
    p = sub.add_parser("report")
    p.add_argument("before")
    p.add_argument("after")
    p.add_argument("--cells", nargs="+", default=["ec_dff_c2mos_1", "ec_dff_ppc603_1"])
    p.add_argument("--report")
    a = ap.parse_args(argv)
    if a.what == "run":
        return run(a.tree, a.out, a.cells, a.commit)
    command = "python -m bench.liberty_speed report " + " ".join(
        (argv if argv is not None else sys.argv[1:])[1:])
    try:
        text = report(a.before.split(","), a.after.split(","), a.cells, command)
    except (OSError, KeyError, ValueError, libread.LibertyError) as e:
        print(f"liberty_speed: {e}", file=sys.stderr)
        return 2
    print(text)
    if a.report:
        Path(a.report).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
