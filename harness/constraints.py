"""Liberty setup and hold tables of a rising-edge D flip-flop, by the harness's
minimum-D-to-Q method (Stojanovic & Oklobdzija 1999), at one corner.

    python -m harness.constraints NETLIST CELL CORNER [OUT.json]   (prints the tables)

Each table point is one sweep of harness/sweep.py on the Liberty bench: CLK
and D are ideal linear ramps at the DUT pins whose 20-80 % times are the
table's slews (a Liberty table is indexed by the transition at the pin, not by
a driver), and Q drives the harness's load (a kit inv_1 input plus 2 fF).
Offsets are between the 50 % points of the pins, as in the harness.

  setup (rise_constraint for D rising, fall_constraint for D falling): the
        optimum setup, the offset at the minimum D-to-Q, no earlier than the
        10 % Clk-to-Q push-out edge (sweep.liberty_setup);
  hold  (rise_constraint for D rising just after the clock): the 10 %
        push-out edge of the hold sweep (sweep.liberty_hold).
The push-out edges are bisected 6 times (the harness: 4), as they now set
table values: about 2 ps at the middle slews.

Axes, as the kit's constraint tables: index_1 the CLK (related pin) slew,
index_2 the D (constrained pin) slew, each SLEWS. One ngspice session per
corner; the point counts of the sweep (Counts) fix the work, not a time.
"""
import argparse
import json
import sys
import time
from pathlib import Path

from common import kit
from common.kit import main_guard
from common.paths import cell_build
from signoff import spicebench as sb
from . import bench, netlists, timing
from .session import Session
from .sweep import Counts, SweepError, liberty_hold, liberty_setup

SLEWS = (0.01, 0.5, 1.5)     # ns, 20-80 %: index_1 (CLK) and index_2 (D), as the kit's
EDGES, KINDS = timing.EDGES, timing.KINDS
SPEC = bench.Spec()          # only its Q load is used here
COUNTS = Counts(stable=6)


class ConstraintError(Exception):
    pass


def deck(netlist, cell, kitcells, corner, spec=SPEC):
    """Ideal sources on CLK and D (set per point with alter), the DUT on its own
    supply, Q into the harness's load."""
    section, vdd, temp = sb.CORNERS[corner]
    pins = {k: v.upper() for k, v in spec.pins.items()}
    d = [f"* ectype-ring Liberty constraint bench: {cell}, corner {corner} ({vdd} V, {temp} C)",
         f".lib {kit.spice_lib()} {section}",
         f".temp {temp}",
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


def table_point(s, vdd, clk_slew, d_slew, counts):
    """Setup and hold (ns) for both D edges at one (CLK slew, D slew), with each
    sweep's figures."""
    try:
        _, _, _, sweeps = timing.sweep_all(s, vdd, counts, bench.full_ramp(clk_slew),
                                          bench.full_ramp(d_slew))
    except SweepError as e:
        raise ConstraintError(f"{e} at CLK slew {clk_slew} ns, D slew {d_slew} ns "
                              f"(see {s.log.name})")
    values = {kind: {edge: (liberty_setup(sw) if kind == "setup" else liberty_hold(sw))
                     for edge, sw in sweeps[kind].items()} for kind in KINDS}
    return values, sweeps


def characterize(netlist, cell, corner, folder, slews=SLEWS, counts=COUNTS, pins=None):
    """{"slews", "setup": {edge: rows over CLK slew of values over D slew}, "hold": ...,
    "sweeps": [...], "transients", "seconds"} at one corner, one ngspice session.
    pins: the DUT's {"CLK": name, "D": name, "Q": name} (default CLK, D, Q)."""
    spec = bench.Spec(pins=pins) if pins else SPEC
    vdd = sb.CORNERS[corner][1]
    folder = Path(folder)
    netlists.check_pins(netlist, cell, spec.pins.values())
    kitcells = netlists.write_kit_subckts([spec.q_load_cell], folder / "kitcells.spice")
    t0 = time.monotonic()
    tables = {k: {e: [[None] * len(slews) for _ in slews] for e in EDGES} for k in KINDS}
    sweeps = []
    with Session(folder, deck(netlist, cell, kitcells, corner, spec), name="constraints") as s:
        for i, sc in enumerate(slews):
            for j, sd in enumerate(slews):
                values, sw = table_point(s, vdd, sc, sd, counts)
                for kind in KINDS:
                    for edge in EDGES:
                        tables[kind][edge][i][j] = values[kind][edge]
                        sweeps.append({"clk_slew": sc, "d_slew": sd, "kind": kind, "edge": edge,
                                       **{k: v for k, v in sw[kind][edge].items()
                                          if k != "points"}})
        transients = s.transients
    return {"cell": cell, "corner": corner, "slews": list(slews), **tables, "sweeps": sweeps,
            "q_load": f"{spec.q_load_cell} input + {spec.q_load_ff:g} fF",
            "transients": transients, "seconds": time.monotonic() - t0}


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
    print(f"{res['transients']} transients, {res['seconds']:.0f} s")
    if a.out:
        Path(a.out).write_text(json.dumps(res, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
