// ec_cells: every cell of ectype-ring in one design for OpenROAD-flow-scripts, with kit
// inverters and a clock (orfs/designs/ec_cells/config.mk). A four-stage shift register
// of two ec_dff_c2mos_1 then two ec_dff_ppc603_1 (double height; the last two a
// back-to-back pair with no logic between), its taps into a C-element and an asymmetric
// C-element (single height) and a mutex (double height); two more register bits are
// written as `always` so that synthesis maps them itself (to one of the library's D
// flip-flops, the smallest it is given).
module ec_cells (
  input  wire clk,
  input  wire din,
  output wire c2_y,
  output wire c2a_y,
  output wire g1,
  output wire g2,
  output wire [1:0] r
);
  wire [3:0] q;
  wire q3_n, c2_n;

  ec_dff_c2mos_1 ff0 (.CLK(clk), .D(din),  .Q(q[0]));
  ec_dff_c2mos_1 ff1 (.CLK(clk), .D(q[0]), .Q(q[1]));
  ec_dff_ppc603_1 ff2 (.CLK(clk), .D(q[1]), .Q(q[2]));
  ec_dff_ppc603_1 ff3 (.CLK(clk), .D(q[2]), .Q(q[3]));

  sky130_fd_sc_hd__inv_1 i0 (.A(q[3]), .Y(q3_n));
  ec_c2_1  c0 (.A(q[0]), .B(q3_n), .Y(c2_y));
  sky130_fd_sc_hd__inv_1 i1 (.A(c2_y), .Y(c2_n));
  ec_c2a_1 c1 (.A(q[1]), .B(c2_n), .Y(c2a_y));
  ec_mutex_1 m0 (.R1(q[2]), .R2(q3_n), .G1(g1), .G2(g2));

  reg [1:0] r_q;
  always @(posedge clk) r_q <= {r_q[0], c2a_y};
  assign r = r_q;
endmodule
