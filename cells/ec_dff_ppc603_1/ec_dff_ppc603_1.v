// ec_dff_ppc603_1: positive-edge D flip-flop, behavioural model.
// Q takes D at each rising edge of CLK; powers up at 0.
// Power pins as in the kit's cells: ports only with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module ec_dff_ppc603_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  CLK,
    input  D,
    output reg Q
);
    initial Q = 1'b0;
    always @(posedge CLK)
        Q <= D;
endmodule
`endcelldefine
`default_nettype wire
