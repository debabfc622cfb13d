"""Liberty setup and hold tables of a rising-edge D flip-flop, by the harness's
minimum-D-to-Q method (Stojanovic & Oklobdzija 1999), at one corner.

    python -m harness.constraints NETLIST CELL CORNER [OUT.json]   (prints the tables)

Each row of the table (a CLK slew) has a probe per D edge (the stable Clk-to-Q that
sets the sweeps' time unit, as in the harness; D settles long before the clock there, so
one probe at the row's first D slew serves its points), and each table point one sweep
per kind and D edge on the Liberty bench:
CLK and D are ideal linear ramps at the DUT pins whose 20-80 % times are the table's
slews (a Liberty table is indexed by the transition at the pin, not by a driver), and
Q drives the harness's load (a kit inv_1 input plus 2 fF). Offsets are between the
50 % points of the pins, as in the harness.

  setup (rise_constraint for D rising, fall_constraint for D falling): the
        optimum setup, the offset at the minimum D-to-Q, no earlier than the
        10 % Clk-to-Q push-out edge (sweep.liberty_setup);
  hold  (rise_constraint for D rising just after the clock): the 10 %
        push-out edge of the hold sweep (sweep.liberty_hold).
Each sweep is harness/liberty_sweep.py's: sweep.find's grid and bisections (the
push-out edge bisected 6 times, COUNTS: the harness's is 4, as the edges now set table
values), a point simulated only where the simulated ones do not tell its region. Its
hint is the neighbouring table point's edge: for setup, and for hold inside the
table, the edge the two neighbours and their common neighbour imply (each slew moves
the edge by about as much in every row); for hold in the first row and column, the
neighbour's hold edge moved against the setup edge's own move (a slower D or CLK edge
moves setup and hold edges by about as much the other way).

The sweeps' transients restart from saved states (harness/timing.py, "Restarts"): a
row's setup sweeps from a reference of the loading pulse and the quiet stretch after it
(one per D edge, CLK and D held), each table point's from a hold reference per D edge
(D's first edge too, itself restarted from the row's): a point runs from the latest
state that shares its waves, LEAD u before its own edge, checked against the reference.

Axes, as the kit's constraint tables: index_1 the CLK (related pin) slew,
index_2 the D (constrained pin) slew, each SLEWS by default; a flip-flop whose
description bounds its clock transition (max_clock_transition) takes its own CLK
slews (views/liberty.py clock_slews). One ngspice session per corner; the point
counts of the sweep (Counts) fix the work, not a time. The result's parts count the
sweeps' transients by part, the probes, and the references with any transient run
again (timing.run).
"""
import argparse
import json
import sys
import time
from pathlib import Path

from common import kit
from common.kit import main_guard
from common.paths import cell_build
from common.run import cpu_seconds
from signoff import spicebench as sb
from . import bench, netlists, timing
from .session import Session
from .liberty_sweep import find_liberty
from .sweep import Counts, SweepError

SLEWS = (0.01, 0.5, 1.5)     # ns, 20-80 %: index_1 (CLK) and index_2 (D), as the kit's
EDGES, KINDS = timing.EDGES, timing.KINDS
SPEC = bench.Spec()          # only its Q load is used here
COUNTS = Counts(stable=6)
# ngspice's relative tolerance on the constraint bench (its default is 1e-3). At the default,
# ec_dff_ppc603_1's hold rise at ss, CLK slew 0.01 ns and D slew 1.5 ns came out -302.0 ps
# (also at 1e-4), -293.1 ps at 1e-5, 1e-6 and 1e-7 from that point alone; the independent
# bench (signoff/ff_check.py) saw Q pushed out more than 10 % at -297.1 ps, so the table
# failed its +5 ps point. In the whole corner's run 1e-5 still gave -297.6 ps there, 1e-6
# -293.2 ps (reports/hold_convergence.md, the runs and their CPU).
RELTOL = 1e-6


class ConstraintError(Exception):
    pass


def deck(netlist, cell, kitcells, corner, spec=SPEC):
    """Ideal sources on CLK and D (set per point with alter), the DUT on its own
    supply, Q into the harness's load."""
    section, vdd, temp = sb.CORNERS[corner]
    pins = {k: v.upper() for k, v in spec.pins.items()}
    d = [f"* ectype-ring Liberty constraint bench: {cell}, corner {corner} ({vdd} V, {temp} C)",
         kit.spice_section(section).rstrip("\n"),
         f".temp {temp}", f".options reltol={RELTOL:g}",
         f".include {Path(kitcells).resolve()}",
         f".include {Path(netlist).resolve()}",
         f"Vdut vdut 0 {vdd}", f"Vsh vsh 0 {vdd}",
         "Vclk clk 0 pwl(0 0 1n 0)", "Vd d 0 pwl(0 0 1n 0)",
         sb.instance_line(netlist, cell, "DUT",
                          {pins["CLK"]: "clk", pins["D"]: "d", pins["Q"]: "q"}, supply="vdut"),
         sb.instance_line(kitcells, spec.q_load_cell, "QL", {"A": "q", "Y": "qlo"}, supply="vsh"),
         f"CQL q 0 {spec.q_load_ff}f",
         ".end"]
    return "\n".join(d) + "\n"


class Hints:
    """Each sweep's push-out edge (x, ns) and its minimum's distance above the edge, by
    (kind, edge, i, j) of the table, and the hint they give the next table point."""

    def __init__(self):
        self.edges, self.minima = {}, {}

    def edge(self, kind, edge, i, j):
        E = lambda a, b, k=kind: self.edges.get((k, edge, a, b))
        if (i, j) == (0, 0):
            return None
        prev = (i, j - 1) if j > 0 else (i - 1, j)
        before = (i, j - 2) if j > 1 else (i - 2, j)
        if i > 0 and j > 0:
            terms = [(1, E(i, j - 1)), (1, E(i - 1, j)), (-1, E(i - 1, j - 1))]
        elif kind == "hold":
            # the neighbour's hold edge moved against the setup edge's own move
            terms = [(1, E(*prev)), (-1, E(i, j, "setup")), (1, E(*prev, "setup"))]
        elif min(before) < 0:
            terms = [(1, E(*prev))]
        else:
            terms = [(2, E(*prev)), (-1, E(*before))]
        if any(v is None for _, v in terms):
            return None
        return sum(c * v for c, v in terms)

    def minimum(self, kind, edge, i, j):
        return self.minima.get((kind, edge) + ((i, j - 1) if j > 0 else (i - 1, j)))

    def record(self, kind, edge, i, j, sw):
        x = sw["stable_bracket"][1] if sw.get("stable_bracket") else sw.get("stable_boundary")
        self.edges[(kind, edge, i, j)] = x
        if sw.get("min_found") in ("vertex", "least") and x is not None:
            self.minima[(kind, edge, i, j)] = sw["opt_offset"] - sw["stable_boundary"]


def row_probes(s, vdd, clk_slew, d_slew):
    """The stable Clk-to-Q (ns) by D edge at one CLK slew: a probe per D edge (D settles
    long before the clock there, so the row's first D slew serves all its points)."""
    return {edge: timing.probe(s, vdd, edge, bench.full_ramp(clk_slew),
                               bench.full_ramp(d_slew))[0].clk_q for edge in EDGES}


def table_point(s, vdd, i, j, clk_slew, d_slew, counts, hints, stable, row_refs=()):
    """Setup and hold (ns) for both D edges at table point (i, j), CLK slew clk_slew and
    D slew d_slew, with each sweep's figures. stable: the row's probes (row_probes);
    row_refs: the row's setup References (timing.row_reference; on a session with
    states the point adds a hold reference per D edge: each point restarts from the
    latest that serves it)."""
    clk_ramp, d_ramp = bench.full_ramp(clk_slew), bench.full_ramp(d_slew)
    where = f"at CLK slew {clk_slew} ns, D slew {d_slew} ns (see {s.log.name})"
    tl = timing.Timeline(max(stable.values()), clk_ramp, d_ramp)
    values, sweeps = {k: {} for k in KINDS}, {k: {} for k in KINDS}
    # every sweep of the point may restart from any of these: the setup sweeps' top points
    # (D's edge where a hold sweep's first edge is) from a hold reference
    refs = list(row_refs) + ([timing.hold_reference(s, vdd, tl, e, row_refs) for e in EDGES]
                             if s.nodes else [])
    for kind in KINDS:
        for edge in EDGES:
            held = []

            def measure(x, kind=kind, edge=edge, refs=refs, held=held):
                p, r = timing.point(s, vdd, tl, kind, edge, x, refs=refs)
                held.append(r.get("held", 0.0))
                return p
            try:
                sw = find_liberty(measure, *tl.sweep_range(kind), kind, counts,
                                  hint=hints.edge(kind, edge, i, j),
                                  min_hint=hints.minimum(kind, edge, i, j))
            except SweepError as e:
                raise ConstraintError(f"{kind} {edge}: {e} {where}")
            sw["held"] = max(held, default=0.0)
            hints.record(kind, edge, i, j, sw)
            values[kind][edge], sweeps[kind][edge] = sw["liberty"], sw
    return values, sweeps


def characterize(netlist, cell, corner, folder, clk_slews=SLEWS, d_slews=SLEWS, counts=COUNTS,
                 pins=None):
    """{"clk_slews", "d_slews", "setup": {edge: rows over CLK slew of values over D slew},
    "hold": ..., "sweeps": [...], "transients", "seconds", "cpu_seconds"} at one corner,
    one ngspice session. clk_slews: index_1, d_slews: index_2 (ns, 20-80 %). pins: the
    DUT's {"CLK": name, "D": name, "Q": name} (default CLK, D, Q)."""
    spec = bench.Spec(pins=pins) if pins else SPEC
    vdd = sb.CORNERS[corner][1]
    folder = Path(folder)
    netlists.check_pins(netlist, cell, spec.pins.values())
    kitcells = netlists.write_kit_subckts([spec.q_load_cell], folder / "kitcells.spice")
    t0, cpu0 = time.monotonic(), cpu_seconds(own=False)
    tables = {k: {e: [[None] * len(d_slews) for _ in clk_slews] for e in EDGES} for k in KINDS}
    sweeps, hints = [], Hints()
    with Session(folder, deck(netlist, cell, kitcells, corner, spec), name="constraints",
                 states=True) as s:
        for i, sc in enumerate(clk_slews):
            stable = row_probes(s, vdd, sc, d_slews[0])
            tls = [timing.Timeline(max(stable.values()), bench.full_ramp(sc), bench.full_ramp(sd))
                   for sd in d_slews]
            # the fall edge's first: its D level is the fall probe's (one reset fewer)
            refs = {e: timing.row_reference(s, vdd, tls[0], e, max(t.t_cap for t in tls))
                    for e in reversed(EDGES)} if s.nodes else {}
            refs = [refs[e] for e in EDGES if e in refs]
            for j, sd in enumerate(d_slews):
                values, sw = table_point(s, vdd, i, j, sc, sd, counts, hints, stable, refs)
                for kind in KINDS:
                    for edge in EDGES:
                        tables[kind][edge][i][j] = values[kind][edge]
                        sweeps.append({"clk_slew": sc, "d_slew": sd, "kind": kind, "edge": edge,
                                       **sw[kind][edge]})
        transients = s.transients
    parts = {}
    for sw in sweeps:
        for k, n in sw["parts"].items():
            parts[k] = parts.get(k, 0) + n
    parts["probe"] = len(EDGES) * len(clk_slews)
    parts["reference"] = transients - sum(parts.values())     # and any run again
    return {"cell": cell, "corner": corner, "clk_slews": list(clk_slews),
            "d_slews": list(d_slews), **tables, "sweeps": sweeps,
            "q_load": f"{spec.q_load_cell} input + {spec.q_load_ff:g} fF",
            "transients": transients, "parts": parts, "seconds": time.monotonic() - t0,
            "cpu_seconds": cpu_seconds(own=False) - cpu0}


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("corner", choices=sorted(sb.CORNERS))
    ap.add_argument("out", nargs="?", help="write the tables and sweeps as JSON here")
    a = ap.parse_args(argv)
    kit.kit_root()
    if not Path(a.netlist).exists():
        print(f"constraints: no netlist {a.netlist}", file=sys.stderr)
        return 2
    try:
        res = characterize(a.netlist, a.cell, a.corner, cell_build(a.cell) / f"constraints_{a.corner}")
    except (ConstraintError, sb.BenchError) as e:
        print(f"constraints: {e}", file=sys.stderr)
        return 2
    for kind in KINDS:
        for edge in EDGES:
            print(f"{kind} {edge} (ps; rows CLK slew {SLEWS}, columns D slew):")
            for row in res[kind][edge]:
                print("   " + " ".join(f"{v * 1e3:8.1f}" for v in row))
    print(f"{res['transients']} transients, {res['seconds']:.0f} s, "
          f"{res['cpu_seconds']:.0f} s of ngspice CPU")
    if a.out:
        Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
