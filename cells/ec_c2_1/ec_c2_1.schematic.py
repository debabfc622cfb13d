"""Reference schematic of ec_c2_1, a two-input Muller C-element, by hand in Hdl21.

Never derived from a layout: it is the reference that LVS compares the layout to.

Topology: static mirror-majority C-element, 12 transistors. The internal node
X = NOT maj(A, B, Y) and the output Y = NOT X, so Y feeds back into the
majority gate and holds when A != B with no fighting keeper.
  pull-down: A1,B1 in parallel from VGND to n2, Y from n2 to X (A|B)&Y;
             A2 from VGND to n1, B2 from n1 to X (A&B).
  pull-up:   the same six with p2, p1 and VPWR (a mirror, not a dual).
  INV:       Y = NOT X.

Why not the classic weak-keeper C-element (series A,B stacks onto X, output
inverter, keeper inverter)? At the cell row's minimum sizes the keeper cannot
be made weaker than the 2-high stack it must overpower without a long L.
Measured by `python -m schematic.topology_choice` (reports/ec_c2_1_topology.md;
tt, 1.8 V, 2 fF on Y): with a minimum keeper, 00->11 works (Y rises in 149 ps)
but 11->00 never switches (X stays at 0.05 V: the 2-high PMOS stack loses to
the keeper's NMOS). The 12T mirror has no contention and switches both ways:
Y rises in 151 ps, falls in 244 ps.
NMOS: sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.15 (the cell-row device that
allows W < 0.42); PMOS: sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.15.

Netlist it with: python -m schematic.netlist ec_c2_1 OUT.spice
"""
import hdl21 as h

from schematic.devices import NP, PP, Pfet, SpecialNfet


@h.module
class ec_c2_1:
    # Declaration order is the subckt port order: A B VGND VNB VPB VPWR Y.
    A, B = h.Input(), h.Input()
    VGND, VNB, VPB, VPWR = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    Y = h.Output()
    X, n1, n2, p1, p2 = h.Signals(5)

    # Majority pull-down: (A|B)&Y path and A&B path to X.
    MNA1 = SpecialNfet(NP)(d=n2, g=A, s=VGND, b=VNB)
    MNB1 = SpecialNfet(NP)(d=n2, g=B, s=VGND, b=VNB)
    MNY = SpecialNfet(NP)(d=X, g=Y, s=n2, b=VNB)
    MNA2 = SpecialNfet(NP)(d=n1, g=A, s=VGND, b=VNB)
    MNB2 = SpecialNfet(NP)(d=X, g=B, s=n1, b=VNB)
    MNINV = SpecialNfet(NP)(d=Y, g=X, s=VGND, b=VNB)
    # Mirror pull-up: the same six with VPWR.
    MPA1 = Pfet(PP)(d=p2, g=A, s=VPWR, b=VPB)
    MPB1 = Pfet(PP)(d=p2, g=B, s=VPWR, b=VPB)
    MPY = Pfet(PP)(d=X, g=Y, s=p2, b=VPB)
    MPA2 = Pfet(PP)(d=p1, g=A, s=VPWR, b=VPB)
    MPB2 = Pfet(PP)(d=X, g=B, s=p1, b=VPB)
    MPINV = Pfet(PP)(d=Y, g=X, s=VPWR, b=VPB)

