"""The Liberty constraint bench (harness/constraints.py) at table points of a built cell,
at ngspice relative tolerances of your choice: each point's setup and hold figures and
the session's transients and CPU (reports/hold_convergence.md).

    python -m bench.constraint_point CELL CORNER --reltol 1e-3 1e-6 [--clk 0.01] [--d 1.5]
        [--whole]

Reads build/CELL/CELL.pex.spice (the sign-off's extract stage); writes each run into
build/CELL/constraint_point/. --clk and --d (ns, 20-80 %) name one table point (default:
the point of the ppc603 hold at ss that failed the cross stage); --whole runs the
corner's every point instead, one session, as the sign-off does. A run sets the bench's
constraints.RELTOL for its own process only. Figures only: nothing here is a gate.
"""
import argparse
import json
import subprocess
import sys

from common.paths import cell_build

RUN = """
import json, sys
from harness import constraints
cell, corner, out, reltol, clk, d = sys.argv[1:7]
constraints.RELTOL = float(reltol)
pex = constraints.cell_build(cell) / f"{cell}.pex.spice"
kw = {} if clk == "whole" else {"clk_slews": (float(clk),), "d_slews": (float(d),)}
r = constraints.characterize(str(pex), cell, corner, out, **kw)
print(json.dumps({k: r[k] for k in ("clk_slews", "d_slews", "setup", "hold", "transients",
                                     "cpu_seconds")}))
"""


def run(cell, corner, reltol, clk, d):
    """One run in its own process (the tolerance is a module constant); its result."""
    out = cell_build(cell) / "constraint_point" / f"{corner}_{clk}_{d}_{reltol}"
    p = subprocess.run([sys.executable, "-c", RUN, cell, corner, str(out), reltol, clk, d],
                       capture_output=True, text=True)
    if p.returncode:
        raise SystemExit(f"constraint_point: the run at reltol {reltol} failed:\n{p.stderr}")
    return json.loads(p.stdout.splitlines()[-1])


def rows(res):
    """(kind, edge, CLK slew, D slew, ps) of every figure of a run."""
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for i, sc in enumerate(res["clk_slews"]):
                for j, sd in enumerate(res["d_slews"]):
                    yield kind, edge, sc, sd, res[kind][edge][i][j] * 1e3


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("corner")
    ap.add_argument("--reltol", nargs="+", required=True)
    ap.add_argument("--clk", default="0.01")
    ap.add_argument("--d", default="1.5")
    ap.add_argument("--whole", action="store_true")
    a = ap.parse_args(argv)
    clk, d = ("whole", "whole") if a.whole else (a.clk, a.d)
    runs = {r: run(a.cell, a.corner, r, clk, d) for r in a.reltol}
    print("| kind | D edge | CLK slew (ns) | D slew (ns) | "
          + " | ".join(f"reltol {r} (ps)" for r in a.reltol) + " |")
    print("|---" * (4 + len(a.reltol)) + "|")
    table = {r: list(rows(res)) for r, res in runs.items()}
    for k, row in enumerate(table[a.reltol[0]]):
        print(f"| {row[0]} | {row[1]} | {row[2]:g} | {row[3]:g} | "
              + " | ".join(f"{table[r][k][4]:.1f}" for r in a.reltol) + " |")
    print("| transients | | | | " + " | ".join(str(runs[r]["transients"]) for r in a.reltol)
          + " |")
    print("| ngspice CPU (s) | | | | "
          + " | ".join(f"{runs[r]['cpu_seconds']:.1f}" for r in a.reltol) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
