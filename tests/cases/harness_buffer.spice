* A buffer D -> Q with a CLK pin that goes nowhere: it has a flip-flop's pins
* but Q follows D before any clock edge. The harness must stop with an error
* at its first point and leave no result file.
.subckt buffer_with_ff_pins CLK D Q VGND VNB VPB VPWR
XP1 n D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN1 n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 Q n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN2 Q n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
