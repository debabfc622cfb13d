"""The paper's test bench (Stojanovic & Oklobdzija, Fig. 12) around a D flip-flop.

Ideal PWL sources with 50 ps ramps drive CLK and D through real buffering
inverters: a shaping inverter, then the driving inverter on its own supply.
Each driver has an identical replica (its own shaper too) whose output is left
open, so that "loaded minus unloaded" is read in one transient. Q drives a
kit inverter input plus a capacitor through a 0 V source that measures the
charge going into the load. The DUT has its own supply.

The source waveforms are set per point with `alter @vclk[pwl]`; the circuit,
and so the models, load once per session.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

from common import kit
from signoff import spicebench as sb

INV = "sky130_fd_sc_hd__inv_1"
EDGE = 0.05          # ns: ramp of the ideal sources
SETTLED = 0.10       # Q within 10 % of VDD of the new rail = settled
SLEW_LO, SLEW_HI = 0.2, 0.8   # the kit Liberty's slew thresholds


def full_ramp(slew):
    """0-100 % time of a linear ramp whose 20-80 % time is slew (both ns)."""
    return slew / (SLEW_HI - SLEW_LO)


@dataclass
class Spec:
    """What drives and loads the DUT; written into every result and report."""
    clk_driver: str = INV
    d_driver: str = INV
    shaper: str = INV
    q_load_cell: str = INV
    q_load_ff: float = 2.0
    pins: dict = field(default_factory=lambda: {"CLK": "CLK", "D": "D", "Q": "Q"})

    def kit_cells(self):
        return kit_cells(self.__dict__)


def kit_cells(spec):
    """The kit cells a bench uses, from a Spec's fields (or a result's "bench")."""
    return sorted({spec["clk_driver"], spec["d_driver"], spec["shaper"], spec["q_load_cell"]})


# Supplies, one source each so that each power is read alone.
SUPPLIES = {
    "vsh": "shaping inverters and the Q load inverter (not counted)",
    "vckd": "clock driver, loaded with the DUT",
    "vckr": "clock driver replica, unloaded",
    "vdd_d": "data driver, loaded with the DUT",
    "vddr": "data driver replica, unloaded",
    "vdut": "the DUT (VPWR, VPB)",
}


def deck(dut_netlist, cell, kitcells, corner, spec: Spec):
    """The bench's SPICE text. kitcells: a file holding the kit inverter subckts."""
    section, vdd, temp = sb.CORNERS[corner]
    pins = {k: v.upper() for k, v in spec.pins.items()}

    def kinst(name, subckt, a, y, supply):
        return sb.instance_line(kitcells, subckt, name, {"A": a, "Y": y}, supply=supply)

    d = [f"* ectype-ring flip-flop harness: {cell}, corner {corner} ({vdd} V, {temp} C)",
         kit.spice_section(section).rstrip("\n"),
         f".temp {temp}",
         f".include {Path(kitcells).resolve()}",
         f".include {Path(dut_netlist).resolve()}"]
    d += [f"V{n} {n} 0 {vdd}" for n in SUPPLIES]
    d += ["Vclk cks 0 pwl(0 0 1n 0)", "Vd ds 0 pwl(0 0 1n 0)",
          kinst("CS", spec.shaper, "cks", "ckb", "vsh"),
          kinst("CD", spec.clk_driver, "ckb", "clk", "vckd"),
          kinst("CSR", spec.shaper, "cks", "ckbr", "vsh"),
          kinst("CDR", spec.clk_driver, "ckbr", "clkr", "vckr"),
          kinst("DS", spec.shaper, "ds", "db", "vsh"),
          kinst("DD", spec.d_driver, "db", "d", "vdd_d"),
          kinst("DSR", spec.shaper, "ds", "dbr", "vsh"),
          kinst("DDR", spec.d_driver, "dbr", "dr", "vddr"),
          sb.instance_line(dut_netlist, cell, "DUT",
                           {pins["CLK"]: "clk", pins["D"]: "d", pins["Q"]: "q"}, supply="vdut"),
          "VQM q ql 0",
          kinst("QL", spec.q_load_cell, "ql", "qlo", "vsh"),
          f"CQL ql 0 {spec.q_load_ff}f",
          ".end"]
    return "\n".join(d) + "\n"


def pwl(points, vdd):
    """`[ t v ... ]` for alter, from (time ns, level 0/1) corner points."""
    return "[ " + " ".join(f"{t:.5f}n {v * vdd:.4f}" for t, v in points) + " ]"


def levels(changes, start, ramp=EDGE):
    """Corner points of a 0/1 wave: start level, then (time, new level) changes,
    each a linear ramp of `ramp` ns (0-100 %) starting at its time."""
    pts, lvl = [(0.0, start)], start
    for t, v in sorted(changes):
        if v != lvl:
            pts += [(t, lvl), (t + ramp, v)]
            lvl = v
    return pts


def alters(clk_pts, d_pts, vdd):
    return [f"alter @vclk[pwl] = {pwl(clk_pts, vdd)}", f"alter @vd[pwl] = {pwl(d_pts, vdd)}"]


def tran(tstop, tmax):
    """A transient to tstop (ns), at most tmax per step. tstop is taken up to a
    whole number of steps: ngspice 45 can stop with "timestep too small" on a last
    step far shorter than the others (seen at 13.1561 ns with 0.011 ns steps)."""
    tmax = round(tmax, 4)
    steps = math.ceil(round(tstop / tmax, 6))
    return f"tran {tmax:.4f}n {steps * tmax:.4f}n 0 {tmax:.4f}n"
