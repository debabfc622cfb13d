"""Reference schematic of ec_dff_ppc603_1, a positive-edge D flip-flop, by hand in Hdl21.

Never derived from a layout: it is the reference that LVS compares the layout to.

The PowerPC 603 master-slave latch of "Comparative Analysis of Master-Slave Latches
and Flip-Flops for High-Performance and Low-Power Systems" (Stojanovic and
Oklobdzija, 1999), Section IV, Fig. 15, 18 transistors:
  local clock inverter  CKB = NOT CLK; CLK itself drives the other clocked gates, so
                        the two phases overlap for one inverter delay at each edge
                        (the race-through risk that the paper names)
  master (open while CLK = 0)
    transmission gate  D to M (nfet gate CKB, pfet gate CLK)
    inverter           MB = NOT M
    clocked feedback   M = NOT MB when CLK = 1 (nfet gate CLK, pfet gate CKB)
  slave (open while CLK = 1)
    transmission gate  MB to S (nfet gate CLK, pfet gate CKB)
    inverter           Q = NOT S
    clocked feedback   S = NOT Q when CLK = 0 (nfet gate CKB, pfet gate CLK)
Q = NOT S = MB sampled = NOT M = D sampled: no inversion from D to Q.
Each feedback stack puts its data transistor at the rail and its clocked one at
the storage node. A feedback is off while its latch's gate is open, so nothing
fights the input: the cell is fully static with minimum devices.
NMOS: sky130_fd_pr__special_nfet_01v8 W 0.36 L 0.15 (the cell-row device that
allows W < 0.42); PMOS: sky130_fd_pr__pfet_01v8_hvt W 0.42 L 0.15. Nothing is
upsized: no check asks for it.

Netlist it with: python -m schematic.netlist ec_dff_ppc603_1 OUT.spice
"""
import hdl21 as h

from schematic.devices import nfet, pfet


@h.module
class ec_dff_ppc603_1:
    # Declaration order is the subckt port order, as the kit's dfxtp_1: CLK D VGND VNB VPB VPWR Q.
    CLK, D = h.Input(), h.Input()
    VGND, VNB, VPB, VPWR = h.Inout(), h.Inout(), h.Inout(), h.Inout()
    Q = h.Output()
    CKB, M, MB, S = h.Signals(4)
    # stack nodes between the data and the clocked transistor of each feedback
    mf_n, mf_p, sf_n, sf_p = h.Signals(4)

    # Local clock inverter.
    MN_CKB = nfet(CKB, CLK, VGND, VNB)
    MP_CKB = pfet(CKB, CLK, VPWR, VPB)

    # Master transmission gate: M = D while CLK = 0.
    MN_MT = nfet(M, CKB, D, VNB)
    MP_MT = pfet(M, CLK, D, VPB)
    # Master inverter: MB = !M.
    MN_MB = nfet(MB, M, VGND, VNB)
    MP_MB = pfet(MB, M, VPWR, VPB)
    # Master clocked feedback: M = !MB while CLK = 1.
    MN_MF_D = nfet(mf_n, MB, VGND, VNB)
    MN_MF_C = nfet(M, CLK, mf_n, VNB)
    MP_MF_D = pfet(mf_p, MB, VPWR, VPB)
    MP_MF_C = pfet(M, CKB, mf_p, VPB)

    # Slave transmission gate: S = MB while CLK = 1.
    MN_ST = nfet(S, CLK, MB, VNB)
    MP_ST = pfet(S, CKB, MB, VPB)
    # Slave output inverter: Q = !S.
    MN_Q = nfet(Q, S, VGND, VNB)
    MP_Q = pfet(Q, S, VPWR, VPB)
    # Slave clocked feedback: S = !Q while CLK = 0.
    MN_SF_D = nfet(sf_n, Q, VGND, VNB)
    MN_SF_C = nfet(S, CKB, sf_n, VNB)
    MP_SF_D = pfet(sf_p, Q, VPWR, VPB)
    MP_SF_C = pfet(S, CLK, sf_p, VPB)
