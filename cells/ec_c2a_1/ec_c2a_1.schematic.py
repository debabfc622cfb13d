"""Reference schematic of ec_c2a_1, an asymmetric C-element, by hand in Hdl21.

Never derived from a layout: it is the reference that LVS compares the layout to.

Logic: next Y = A & (B | Y). B acts on the rise only: Y rises when A and B
are 1, falls when A is 0 whatever B is.
Topology: 8 transistors. X = NOT(A & (B | Y)) is a static OAI21 gate whose
second OR input is the output Y, and Y = NOT X. With A = 1 and B = 0 the two
inverting stages form a loop that holds Y at either level, with no fighting
keeper: the cell is static.
  pull-down of X: A from VGND to n1, then B and Y in parallel from n1 to X;
  pull-up of X:   A from VPWR to X, in parallel with B and Y in series (p1);
  INV:            Y = NOT X.
NMOS: sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.15 (the cell-row device that
allows W < 0.42); PMOS: sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.15. Nothing is
upsized: no check asks for it.

Netlist it with: python -m schematic.netlist ec_c2a_1 OUT.spice
"""
import hdl21 as h

from schematic.devices import NP, PP, Pfet, SpecialNfet


@h.module
class ec_c2a_1:
    # Declaration order is the subckt port order: A B VGND VNB VPB VPWR Y.
    A, B = h.Input(), h.Input()
    VGND, VNB, VPB, VPWR = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    Y = h.Output()
    X, n1, p1 = h.Signals(3)

    # Pull-down: A in series with (B | Y).
    MNA = SpecialNfet(NP)(d=n1, g=A, s=VGND, b=VNB)
    MNB = SpecialNfet(NP)(d=X, g=B, s=n1, b=VNB)
    MNY = SpecialNfet(NP)(d=X, g=Y, s=n1, b=VNB)
    MNINV = SpecialNfet(NP)(d=Y, g=X, s=VGND, b=VNB)
    # Pull-up: A in parallel with (B and Y in series).
    MPA = Pfet(PP)(d=X, g=A, s=VPWR, b=VPB)
    MPB = Pfet(PP)(d=X, g=B, s=p1, b=VPB)
    MPY = Pfet(PP)(d=p1, g=Y, s=VPWR, b=VPB)
    MPINV = Pfet(PP)(d=Y, g=X, s=VPWR, b=VPB)
