* A two-input NAND with pins A B Y: the harness must refuse it (no pin CLK, D or Q).
.subckt nand_no_ff_pins A B Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
