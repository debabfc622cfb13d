"""Reference schematic of ec_mutex_1, a two-way mutual-exclusion element, by hand in Hdl21.

Never derived from a layout: it is the reference that LVS compares the layout to.

The classical arbiter (the two-input mutual-exclusion element of Seitz's
self-timed systems), 12 transistors:
  latch   o1 = NAND(R1, o2), o2 = NAND(R2, o1): a request pulls its node low,
          and the node that falls first holds the other high;
  filter  G1 = o1 low AND o2 high: an inverter on o1 whose pfet source is o2,
          not VPWR (G2 the same with o1 and o2 exchanged). A grant's pull-up
          conducts only once its node is a pfet threshold below the other node,
          so while the latch is metastable (o1 = o2) both grants stay low: the
          nfets, gated by o1 and o2 near mid-rail, hold them down.
Each NAND's series nfets put the cross-coupled input at the output node and the
request at the rail (o1 - [o2] - x1 - [R1] - VGND), the order the layout draws.
NMOS: sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.15 (the cell-row device that
allows W < 0.42); PMOS: sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.15. Nothing is
upsized: no check asks for it.

Netlist it with: python -m schematic.netlist ec_mutex_1 OUT.spice
"""
import hdl21 as h

from schematic.devices import nfet, pfet


@h.module
class ec_mutex_1:
    # Declaration order is the subckt port order: R1 R2 VGND VNB VPB VPWR G1 G2.
    R1, R2 = h.Input(), h.Input()
    VGND, VNB, VPB, VPWR = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    G1, G2 = h.Output(), h.Output()
    o1, o2, x1, x2 = h.Signals(4)

    # NAND latch, side 1: o1 = NAND(R1, o2)
    MN1A = nfet(d=o1, g=o2, s=x1, b=VNB)
    MN1B = nfet(d=x1, g=R1, s=VGND, b=VNB)
    MP1A = pfet(d=o1, g=o2, s=VPWR, b=VPB)
    MP1B = pfet(d=o1, g=R1, s=VPWR, b=VPB)
    # side 2: o2 = NAND(R2, o1)
    MN2A = nfet(d=o2, g=o1, s=x2, b=VNB)
    MN2B = nfet(d=x2, g=R2, s=VGND, b=VNB)
    MP2A = pfet(d=o2, g=o1, s=VPWR, b=VPB)
    MP2B = pfet(d=o2, g=R2, s=VPWR, b=VPB)
    # metastability filter: each grant's pull-up referenced to the other node
    MNG1 = nfet(d=G1, g=o1, s=VGND, b=VNB)
    MPG1 = pfet(d=G1, g=o1, s=o2, b=VPB)
    MNG2 = nfet(d=G2, g=o2, s=VGND, b=VNB)
    MPG2 = pfet(d=G2, g=o2, s=o1, b=VPB)
