"""The flip-flop harness's bench (the flip-flop comparison paper, section III,
Fig. 12) around a cell with any number of inputs and outputs: the handshake
cells' bench (harness/handshake.py).

Each input: an ideal PWL source with 50 ps ramps (bench.EDGE) -> a kit shaping
inverter -> a kit driving inverter on its own supply -> the DUT pin, and an
unloaded replica of the driver (with its own shaper) in the same transient, so
"loaded minus unloaded" is the input's local power. Each output: through a 0 V
source, which measures the charge into its load, into a kit inverter input
plus a capacitor. The DUT has its own supply. Two inverters keep each pin in
phase with its source.

Node and source names carry the pin name, lower case: pin A is driven on node
in_a from source vsrc_a (set per transient with `alter @vsrc_a[pwl]`), its
driver on supply vdrv_a, its replica on vrep_a; output Y is node out_y, its
meter vm_y. The circuit, and so the models, load once per session.
"""
from dataclasses import dataclass
from pathlib import Path

from common import kit
from signoff import spicebench as sb
from . import bench

# ngspice's default gmin (1e-12 S across every junction) draws pA at 1.8 V, twice the
# cells' own leakage or more; the all-ones and all-zeros patterns move no input, so
# their power is leakage alone. Far below the default, as the Liberty leakage runs
# take it (views/liberty.py), it leaves the leakage of ec_c2_1 at A&B&Y equal to its
# Liberty figure (8.18 pW at tt; 17.9 pW at the default).
GMIN = 1e-15

SHARED_SUPPLY = "vsh"   # shapers and output loads: not counted
DUT_SUPPLY = "vdut"     # the DUT (VPWR, VPB)


@dataclass
class Spec:
    """Who drives and loads the DUT; written into every result and report."""
    inputs: tuple                 # the DUT's input pins, in its description's order
    outputs: tuple                # its output pins
    driver: str = bench.INV
    shaper: str = bench.INV
    load_cell: str = bench.INV
    load_ff: float = 2.0

    def kit_cells(self):
        return sorted({self.driver, self.shaper, self.load_cell})


def node(pin):
    return f"in_{pin.lower()}"


def out_node(pin):
    return f"out_{pin.lower()}"


def driver_supply(pin):
    return f"vdrv_{pin.lower()}"


def replica_supply(pin):
    return f"vrep_{pin.lower()}"


def meter(pin):
    return f"vm_{pin.lower()}"


def supplies(spec: Spec):
    """Every supply source whose charge is measured: DUT, then each input's pair."""
    return [DUT_SUPPLY] + [s for p in spec.inputs for s in (driver_supply(p), replica_supply(p))]


def deck(dut_netlist, cell, kitcells, corner, spec: Spec):
    """The bench's SPICE text. kitcells: a file holding the kit cells' subckts."""
    section, vdd, temp = sb.CORNERS[corner]

    def kinst(name, subckt, a, y, supply):
        return sb.instance_line(kitcells, subckt, name, {"A": a, "Y": y}, supply=supply)

    d = [f"* ectype-ring handshake harness: {cell}, corner {corner} ({vdd} V, {temp} C)",
         kit.spice_section(section).rstrip("\n"),
         f".temp {temp}",
         f".option gmin={GMIN:g}",
         f".include {Path(kitcells).resolve()}",
         f".include {Path(dut_netlist).resolve()}"]
    d += [f"V{s} {s} 0 {vdd}" for s in [SHARED_SUPPLY] + supplies(spec)]
    for p in spec.inputs:
        q = p.lower()
        d += [f"Vsrc_{q} s_{q} 0 pwl(0 0 1n 0)",
              kinst(f"S_{q}", spec.shaper, f"s_{q}", f"sb_{q}", SHARED_SUPPLY),
              kinst(f"D_{q}", spec.driver, f"sb_{q}", node(p), driver_supply(p)),
              kinst(f"SR_{q}", spec.shaper, f"s_{q}", f"sbr_{q}", SHARED_SUPPLY),
              kinst(f"DR_{q}", spec.driver, f"sbr_{q}", f"inr_{q}", replica_supply(p))]
    pins = {p: node(p) for p in spec.inputs}
    pins.update({o: out_node(o) for o in spec.outputs})
    d.append(sb.instance_line(dut_netlist, cell, "DUT", pins, supply=DUT_SUPPLY))
    for o in spec.outputs:
        q = o.lower()
        d += [f"{meter(o)} {out_node(o)} ol_{q} 0",
              kinst(f"L_{q}", spec.load_cell, f"ol_{q}", f"olo_{q}", SHARED_SUPPLY),
              f"CL_{q} ol_{q} 0 {spec.load_ff}f"]
    return "\n".join(d + [".end"]) + "\n"


def alters(spec: Spec, points, vdd):
    """alter lines from {pin: corner points (time ns, level 0/1)}, one per input."""
    return [f"alter @vsrc_{p.lower()}[pwl] = {bench.pwl(points[p], vdd)}" for p in spec.inputs]
