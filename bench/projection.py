"""A projection of CI's time on 2 cores for the mission's whole cell list and its routed
blocks, from a measured CI run. Prints, asserts nothing.

    python -m bench.projection [CI_TIMES.json]     (default build/ci_times.json)

The record is the one `make test` leaves (tests/conftest.py): the session's wall and CPU
seconds, its cores, each cell's sign-off CPU seconds and each built block's (its
background job and the tests of its CI stage). It must be of the whole suite, passed, on 2
cores (`taskset -c 0,1 make test`), or nothing is projected (exit 1).

  per kind     the measured sign-off CPU seconds of each kind's cells (their mean);
  per block    a built block's measured CPU seconds; a block of blocks/planned.txt not
               built yet at the mean of the built ones (today the Release 1 block's);
  the rest     the session's CPU less every sign-off's and every block's: every other
               test, held at today's (a planned cell's own tests beyond its sign-off are
               not counted);
  cells        each cell of cells/planned.txt at its kind's measured cost; a kind with no
               signed-off cell yet cannot be projected;
  projection   (the rest + cells + blocks) / (2 cores x the run's use of its cores), where
               the use is its CPU over 2 x its wall: the planned work keeps today's mix of
               serial and parallel work.
"""
import json
import sys
from pathlib import Path

from common.paths import BUILD, CELLS, REPO
from views.unmet import read_planned_kinds

GOAL_MIN = 45      # the project's goal for the projection, minutes on 2 cores
BLOCKS = REPO / "blocks"
MISSION_MIN = 60   # the mission's limit on CI


class ProjectionError(Exception):
    pass


def load(path):
    try:
        r = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ProjectionError(f"{path}: no CI record ({e}); run `taskset -c 0,1 make test` first")
    for key in ("wall", "cpu", "cores", "passed", "whole_suite", "signoffs"):
        if key not in r:
            raise ProjectionError(f"{path}: no '{key}' in the CI record")
    if not (r["whole_suite"] and r["passed"] and r["cores"] == 2):
        raise ProjectionError(f"{path}: the record is not of a whole, passing suite on 2 cores "
                              f"(whole {r['whole_suite']}, passed {r['passed']}, cores {r['cores']}); "
                              "run `taskset -c 0,1 make test`")
    if not r["signoffs"]:
        raise ProjectionError(f"{path}: the record holds no sign-off")
    return r


def read_planned_blocks(path):
    """[block] of blocks/planned.txt (NAME RELEASE a line, # comments)."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ProjectionError(f"{path}: cannot read the planned blocks ({e.strerror})")
    names = []
    for ln, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2 or not words[1].isdigit() or words[0] in names:
            raise ProjectionError(f"{path}:{ln}: expected: NAME RELEASE (a block named once)")
        names.append(words[0])
    return names


def project(r, planned, blocks=()):
    """{kind cost, rest, cells, block costs, use, minutes} from a record, {cell: kind} and
    the planned blocks' names."""
    kinds = {}
    for c, s in r["signoffs"].items():
        kinds.setdefault(s["kind"], []).append(s["cpu"])
    cost = {k: sum(v) / len(v) for k, v in kinds.items()}
    missing = sorted({k for k in planned.values() if k not in cost})
    if missing:
        raise ProjectionError(f"no signed-off cell of kind {', '.join(missing)}: its cost is unmeasured")
    built = {b: v["cpu"] for b, v in r.get("blocks", {}).items()}
    if blocks and not built:
        raise ProjectionError("the record holds no block's cost: no planned block can be projected")
    each = sum(built.values()) / len(built) if built else 0.0
    block_cost = {b: built.get(b, each) for b in blocks}
    rest = r["cpu"] - sum(s["cpu"] for s in r["signoffs"].values()) - sum(built.values())
    cells = sum(cost[k] for k in planned.values())
    use = r["cpu"] / (2 * r["wall"])
    total = rest + cells + sum(block_cost.values())
    return {"cost": cost, "count": {k: list(planned.values()).count(k) for k in cost},
            "rest": rest, "cells": cells, "blocks": block_cost, "built": built, "use": use,
            "minutes": total / (2 * use) / 60}


def heaviest(r, n=20):
    """The n tests of the record with the most CPU of their own (wall and CPU seconds,
    stage), most first; and every background job's CPU (sign-offs, fixture jobs)."""
    tests = sorted(r.get("test_times", {}).items(), key=lambda kv: -kv[1]["cpu"])[:n]
    jobs = sorted(r.get("jobs", {}).items(), key=lambda kv: -kv[1]["cpu"])
    return tests, jobs


def stage_cpu_by_kind(r):
    """{kind: {stage: mean CPU seconds over the kind's cells}} from the record's sign-offs."""
    out = {}
    for s in r["signoffs"].values():
        for stage, t in s.get("stages", {}).items():
            out.setdefault(s["kind"], {}).setdefault(stage, []).append(t["cpu"])
    return {k: {st: sum(v) / len(v) for st, v in d.items()} for k, d in out.items()}


def print_record(r):
    """The heaviest tests, the background jobs, each kind's sign-off stages."""
    tests, jobs = heaviest(r)
    if tests:
        print(f"\nThe {len(tests)} tests with the most CPU of their own (background jobs apart):")
        for name, t in tests:
            print(f"  {t['cpu']:8.1f} s CPU {t['wall']:8.1f} s wall  [{t.get('stage', '?')}] {name}")
    if jobs:
        print("\nBackground jobs (sign-offs and fixture jobs), CPU with every process under them:")
        for name, j in jobs:
            print(f"  {j['cpu']:8.1f} s CPU {j['wall']:8.1f} s wall  {name}")
    kinds = stage_cpu_by_kind(r)
    if kinds:
        stages = sorted({st for d in kinds.values() for st in d},
                        key=lambda st: min(i for d in kinds.values() for i, s in enumerate(d) if s == st))
        print("\nSign-off CPU seconds by stage, the mean over each kind's cells:")
        print(f"  {'kind':<16}" + "".join(f"{st:>9}" for st in stages) + f"{'total':>9}")
        for k, d in sorted(kinds.items()):
            print(f"  {k:<16}" + "".join(f"{d[st]:9.1f}" if st in d else f"{'-':>9}" for st in stages)
                  + f"{sum(d.values()):9.1f}")


def main(argv):
    path = Path(argv[0]) if argv else BUILD / "ci_times.json"
    try:
        r = load(path)
        planned = {c: k for c, (_, k) in read_planned_kinds(CELLS / "planned.txt").items()}
        p = project(r, planned, read_planned_blocks(BLOCKS / "planned.txt"))
    except ProjectionError as e:
        print(f"projection: {e}", file=sys.stderr)
        return 1
    print_record(r)
    print(f"\nCI projection on 2 cores ({path}: commit {r.get('commit')}, {r['tests']} tests, "
          f"{r['wall'] / 60:.1f} min wall, {r['cpu'] / 60:.1f} min CPU on {r['cores']} cores, "
          f"use {p['use']:.2f}):")
    for k, v in sorted(p["cost"].items()):
        cells = ", ".join(c for c, s in r["signoffs"].items() if s["kind"] == k)
        print(f"  {'sign-off, ' + k:<27}{v / 60:7.1f} min CPU (measured: {cells}); "
              f"planned: {p['count'][k]}")
    for b, v in p["blocks"].items():
        how = "measured" if b in p["built"] else "not built: at the built blocks' mean"
        print(f"  {'block ' + b:<27}{v / 60:7.1f} min CPU ({how})")
    print(f"  {'the rest of CI':<27}{p['rest'] / 60:7.1f} min CPU")
    print(f"  {f'the {len(planned)} planned cells':<27}{p['cells'] / 60:7.1f} min CPU")
    n_blocks = f"the {len(p['blocks'])} planned blocks"
    print(f"  {n_blocks:<27}{sum(p['blocks'].values()) / 60:7.1f} min CPU")
    verdict = "within" if p["minutes"] <= GOAL_MIN else "past"
    print(f"  {'projected CI on 2 cores':<27}{p['minutes']:7.1f} min ({verdict} the goal of "
          f"{GOAL_MIN} min; the mission's limit is {MISSION_MIN})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
