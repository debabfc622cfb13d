"""A projection of CI's time on 2 cores for the mission's whole cell list, from a
measured CI run. Prints, asserts nothing.

    python -m bench.projection [CI_TIMES.json]     (default build/ci_times.json)

The record is the one `make test` leaves (tests/conftest.py): the session's wall and CPU
seconds, its cores, and each cell's sign-off CPU seconds. It must be of the whole suite,
passed, on 2 cores (`taskset -c 0,1 make test`), or nothing is projected (exit 1).

  per kind     the measured sign-off CPU seconds of each kind's cells (their mean);
  the rest     the session's CPU less every sign-off's: every other test, held at today's
               (a planned cell's own tests beyond its sign-off are not counted);
  cells        each cell of cells/planned.txt at its kind's measured cost; a kind with no
               signed-off cell yet cannot be projected;
  projection   (the rest + cells) / (2 cores x the run's use of its cores), where the use
               is its CPU over 2 x its wall: the planned cells keep today's mix of serial
               and parallel work.
"""
import json
import sys
from pathlib import Path

from common.paths import BUILD, CELLS
from views.unmet import read_planned_kinds

GOAL_MIN = 45      # the goal for the projection, minutes on 2 cores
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


def project(r, planned):
    """{kind cost, rest, cells, use, minutes} from a record and {cell: kind}."""
    kinds = {}
    for c, s in r["signoffs"].items():
        kinds.setdefault(s["kind"], []).append(s["cpu"])
    cost = {k: sum(v) / len(v) for k, v in kinds.items()}
    missing = sorted({k for k in planned.values() if k not in cost})
    if missing:
        raise ProjectionError(f"no signed-off cell of kind {', '.join(missing)}: its cost is unmeasured")
    rest = r["cpu"] - sum(s["cpu"] for s in r["signoffs"].values())
    cells = sum(cost[k] for k in planned.values())
    use = r["cpu"] / (2 * r["wall"])
    return {"cost": cost, "count": {k: list(planned.values()).count(k) for k in cost},
            "rest": rest, "cells": cells, "use": use,
            "minutes": (rest + cells) / (2 * use) / 60}


def main(argv):
    path = Path(argv[0]) if argv else BUILD / "ci_times.json"
    try:
        r = load(path)
        planned = {c: k for c, (_, k) in read_planned_kinds(CELLS / "planned.txt").items()}
        p = project(r, planned)
    except ProjectionError as e:
        print(f"projection: {e}", file=sys.stderr)
        return 1
    print(f"\nCI projection on 2 cores ({path}: commit {r.get('commit')}, {r['tests']} tests, "
          f"{r['wall'] / 60:.1f} min wall, {r['cpu'] / 60:.1f} min CPU on {r['cores']} cores, "
          f"use {p['use']:.2f}):")
    for k, v in sorted(p["cost"].items()):
        cells = ", ".join(c for c, s in r["signoffs"].items() if s["kind"] == k)
        print(f"  {'sign-off, ' + k:<27}{v / 60:7.1f} min CPU (measured: {cells}); "
              f"planned: {p['count'][k]}")
    print(f"  {'the rest of CI':<27}{p['rest'] / 60:7.1f} min CPU")
    print(f"  {f'the {len(planned)} planned cells':<27}{p['cells'] / 60:7.1f} min CPU")
    verdict = "within" if p["minutes"] <= GOAL_MIN else "past"
    print(f"  {'projected CI on 2 cores':<27}{p['minutes']:7.1f} min ({verdict} the goal of "
          f"{GOAL_MIN} min; the mission's limit is {MISSION_MIN})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
