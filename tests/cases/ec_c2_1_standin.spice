* ec_c2_1 hand stand-in (until the Magic-extracted netlist exists):
* static two-input Muller C-element, 12 transistors.
* X = NOT maj(A,B,Y) (mirror majority gate), Y = NOT X.
* Devices: d g s b model w l (um).
.subckt ec_c2_1 A B VGND VNB VPB VPWR Y
* pull-down of X: A&B, or (A|B)&Y
XMN1 n2 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN2 n2 B VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN3 X Y n2 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN4 n1 A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 X B n1 VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN6 Y X VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
* pull-up of X: !A&!B, or (!A|!B)&!Y
XMP1 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 X Y p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 X B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends ec_c2_1
