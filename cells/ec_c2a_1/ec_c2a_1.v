// ec_c2a_1: asymmetric C-element, behavioural model.
// Y rises when A and B are both 1, falls when A is 0 (B has no say on the
// fall), holds otherwise: next Y = A & (B | Y). Powers up at 0.
// Power pins as in the kit's cells: ports only with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module ec_c2a_1 (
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
    // Only definite levels move the output (x/z inputs hold it).
    always @(A or B)
        if (A === 1'b0)
            Y = 1'b0;
        else if (A === 1'b1 && B === 1'b1)
            Y = 1'b1;
endmodule
`endcelldefine
`default_nettype wire
