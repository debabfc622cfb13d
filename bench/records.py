"""Two CI records side by side (the build/ci_times.json that a whole test session leaves,
tests/conftest.py): the session, each cell's sign-off by stage, the background jobs and
the heaviest tests of each. Prints markdown; asserts nothing.

    python -m bench.records BEFORE.json AFTER.json [N]     (N heaviest tests, default 20)
    python -m bench.records from-run OUT TIME BUILD RECORD.json
        a record of a run of a commit whose session left none (older than the record):
        OUT, what `PYTEST_ADDOPTS=--durations=0 bash .ci/run` printed (each test's wall
        seconds, its setup, call and teardown together; the tests passed); TIME, what
        `/usr/bin/time -f "WALL %e USER %U SYS %S"` wrote of that run (its wall and CPU:
        the session's CPU and every process it waited for, the package installs
        included); BUILD, its build folder (each cell's stage_times.txt)

A test's CPU is its own (the session's less the background jobs reaped meanwhile); a
record without a test's or a job's figures shows none (an older record: its
sign-offs are its only background).
"""
import json
import re
import sys
from pathlib import Path


def load(path):
    r = json.loads(Path(path).read_text())
    for key in ("wall", "cpu", "cores", "signoffs"):
        if key not in r:
            raise ValueError(f"{path}: no '{key}' in the CI record")
    return r


DURATION = re.compile(r"^\s*([0-9.]+)s (setup|call|teardown)\s+(\S+)\s*$")
SUMMARY = re.compile(r"\b(\d+) passed\b")


def from_run(out, timing, build, cores=2):
    """A record of a run without one (see the module's docstring); a test's CPU unknown.
    An output without durations or a pass count, or a time file without its three
    figures, is a ValueError naming the file."""
    tests = {}
    text = Path(out).read_text()
    for line in text.splitlines():
        m = DURATION.match(line)
        if m:
            t = tests.setdefault(m.group(3), {"wall": 0.0})
            t["wall"] = round(t["wall"] + float(m.group(1)), 2)
    passed = SUMMARY.findall(text)
    if not tests or not passed:
        raise ValueError(f"{out}: no test durations or no pass count (run with "
                         "PYTEST_ADDOPTS=--durations=0)")
    m = re.search(r"WALL ([0-9.]+) USER ([0-9.]+) SYS ([0-9.]+)", Path(timing).read_text())
    if not m:
        raise ValueError(f"{timing}: no 'WALL s USER s SYS s' line")
    signoffs = {}
    for path in sorted(Path(build).glob("*/stage_times.txt")):
        stages = {}
        for line in path.read_text().splitlines():
            f = line.split()
            if len(f) != 3:
                raise ValueError(f"{path}: not 'stage wall cpu': '{line}'")
            stages[f[0]] = {"wall": float(f[1]), "cpu": float(f[2])}
        signoffs[path.parent.name] = {"wall": sum(s["wall"] for s in stages.values()),
                                      "cpu": sum(s["cpu"] for s in stages.values()),
                                      "stages": stages}
    return {"wall": float(m.group(1)), "cpu": float(m.group(2)) + float(m.group(3)),
            "cores": cores, "passed": not re.search(r"\b\d+ (failed|errors?)\b", text),
            "tests": int(passed[-1]), "signoffs": signoffs, "test_times": tests,
            "from_run": True}


def use(r):
    return r["cpu"] / (r["cores"] * r["wall"])


def session_rows(a, b):
    signed = lambda r: sum(s["cpu"] for s in r["signoffs"].values())
    jobs = lambda r: sum(j["cpu"] for n, j in r.get("jobs", {}).items() if not n.startswith("signoff "))
    rows = [("wall (min)", a["wall"] / 60, b["wall"] / 60),
            ("CPU (min)", a["cpu"] / 60, b["cpu"] / 60),
            ("use of the cores (CPU / (cores x wall))", use(a), use(b)),
            ("sign-offs' CPU (min)", signed(a) / 60, signed(b) / 60),
            ("fixture jobs' CPU (min)", jobs(a) / 60, jobs(b) / 60),
            ("the rest: CPU less the sign-offs' (min)", (a["cpu"] - signed(a)) / 60,
             (b["cpu"] - signed(b)) / 60)]
    out = ["| | before | after |", "|---|---|---|"]
    out += [f"| {name} | {x:.2f} | {y:.2f} |" for name, x, y in rows]
    return out


def stage_rows(a, b):
    cells = sorted(set(a["signoffs"]) | set(b["signoffs"]))
    stages = []
    for r in (a, b):
        for s in r["signoffs"].values():
            for st in s.get("stages", {}):
                if st not in stages:
                    stages.append(st)
    out = ["| cell | " + " | ".join(stages) + " | total |", "|---" * (len(stages) + 2) + "|"]
    for c in cells:
        cols = []
        for st in stages + ["total"]:
            v = []
            for r in (a, b):
                s = r["signoffs"].get(c)
                if s is None:
                    v.append("-")
                elif st == "total":
                    v.append(f"{s['cpu']:.0f}")
                else:
                    t = s.get("stages", {}).get(st)
                    v.append("-" if t is None else f"{t['cpu']:.0f}")
            cols.append(" -> ".join(v))
        out.append(f"| {c} | " + " | ".join(cols) + " |")
    return out


def heaviest_rows(a, b, n, by="cpu"):
    """The n tests with the most of `by` (cpu or wall) in either record."""
    ta, tb = a.get("test_times", {}), b.get("test_times", {})
    names = sorted(set(ta) | set(tb),
                   key=lambda k: -max(ta.get(k, {}).get(by, 0), tb.get(k, {}).get(by, 0)))
    out = ["| test | CPU before | CPU after | wall before | wall after |", "|---|---|---|---|---|"]
    fmt = lambda d, k: "-" if k not in d else f"{d[k]:.1f}"
    for k in names[:n]:
        out.append(f"| {k} | {fmt(ta.get(k, {}), 'cpu')} | {fmt(tb.get(k, {}), 'cpu')} | "
                   f"{fmt(ta.get(k, {}), 'wall')} | {fmt(tb.get(k, {}), 'wall')} |")
    return out


def job_rows(b):
    out = ["| job | CPU | wall |", "|---|---|---|"]
    for name, j in sorted(b.get("jobs", {}).items(), key=lambda kv: -kv[1]["cpu"]):
        out.append(f"| {name} | {j['cpu']:.1f} | {j['wall']:.1f} |")
    return out


def text(a, b, n=20):
    L = ["### The session", ""] + session_rows(a, b)
    L += ["", "### Each sign-off by stage, CPU seconds (before -> after)", ""] + stage_rows(a, b)
    L += ["", f"### The {n} heaviest tests of either run, CPU and wall seconds of their own", "",
          "(a fixture's work that moved into a background job is no longer a test's: it is in "
          "the jobs' table)", ""]
    L += heaviest_rows(a, b, n)
    L += ["", f"### The {n} tests of either run with the most wall seconds", "",
          "(a record made from a run's durations has no test's CPU; a test's wall seconds "
          "include its waits for a sign-off or a job)", ""]
    L += heaviest_rows(a, b, n, by="wall")
    L += ["", "### The background jobs of the second run, CPU and wall seconds", ""] + job_rows(b)
    return "\n".join(L) + "\n"


def main(argv):
    if argv[:1] == ["from-run"]:
        if len(argv) != 5:
            print(__doc__, file=sys.stderr)
            return 2
        try:
            r = from_run(*argv[1:4])
        except (OSError, ValueError) as e:
            print(f"records: {e}", file=sys.stderr)
            return 2
        Path(argv[4]).write_text(json.dumps(r, indent=1) + "\n")
        return 0
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        a, b = load(argv[0]), load(argv[1])
    except (OSError, ValueError) as e:
        print(f"records: {e}", file=sys.stderr)
        return 2
    print(text(a, b, int(argv[2]) if len(argv) == 3 else 20), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
