// ec_mutex_1: two-way mutual-exclusion element (arbiter), behavioural model.
// A request alone is granted; while one grant is up the other request waits, and
// the release of the granted request hands the grant to the waiting one. Requests
// that rise together from no grant are a race, which the cell resolves one way or
// the other: the model gives both grants x there (and only there), as the cell's
// description does (X X). G1 and G2 are never 1 together. Powers up with no grant.
// Power pins as in the kit's cells: ports only with USE_POWER_PINS.
`timescale 1ns / 1ps
`default_nettype none
`celldefine
module ec_mutex_1 (
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    input  R1,
    input  R2,
    output reg G1,
    output reg G2
);
    initial begin
        G1 = 1'b0;
        G2 = 1'b0;
    end
    always @(R1 or R2) begin
        if (R1 !== 1'b1) G1 = 1'b0;
        if (R2 !== 1'b1) G2 = 1'b0;
        if (R1 === 1'b1 && R2 === 1'b1) begin
            // both up: a grant already given holds; none given is the race
            if (G1 !== 1'b1 && G2 !== 1'b1) begin
                G1 = 1'bx;
                G2 = 1'bx;
            end
        end else if (R1 === 1'b1)
            G1 = 1'b1;
        else if (R2 === 1'b1)
            G2 = 1'b1;
    end
endmodule
`endcelldefine
`default_nettype wire
