// ec_c2_1: two-input Muller C-element, behavioural model.
// Y follows A when A == B and holds its value otherwise; powers up at 0.
// Power pins as in the kit's cells: ports only with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module ec_c2_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  A,
    input  B,
    output reg Y
);
    initial Y = 1'b0;
    // Only a definite agreement moves the output (x/z inputs hold it).
    always @(A or B)
        if (A === B && (A === 1'b0 || A === 1'b1))
            Y = A;
endmodule
`endcelldefine
`default_nettype wire
