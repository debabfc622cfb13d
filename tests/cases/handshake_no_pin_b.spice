* An inverter named ec_c2_1 with pins A Y only: the handshake harness must refuse it (no pin B).
.subckt ec_c2_1 A Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
.ends
