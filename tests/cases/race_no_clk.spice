* A flip-flop netlist for tests/test_race.py whose subckt has no CLK port (bad input).
.subckt ec_dff_c2mos_1 D VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
