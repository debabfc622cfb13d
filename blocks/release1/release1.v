// release1: the Release 1 block of ectype-ring (the mission's "8-bit shift register, a
// 4-stage C-element FIFO and one arbiter"), every Release 1 cell in one routed design for
// OpenROAD-flow-scripts with the library's recipe (config.mk). Three parts that share no net
// but the supplies:
//
// Shift register: eight ec_dff_c2mos_1 on one clock, back to back with no logic between
// the stages; serial in sin, parallel out pout, serial out sout (the last stage through
// two kit inverters).
//
// FIFO: a 4-stage Muller pipeline, stage i's C-element taking the stage before it (stage
// 0: lreq) and the inverse of the stage after it (stage 3: rack). Stage 0 is the
// asymmetric ec_c2a_1 (A = lreq; B, the inverse of stage 1, acts on the rise only), and
// the left acknowledge lack is stage 1's output, not stage 0's: a sender that moves lreq
// only after lack has followed its last move lowers lreq only once stage 1 is high, when
// a symmetric stage 0 would fall too, so ec_c2a_1 behaves there as ec_c2_1 does. The
// right request rreq is stage 3's output. Each move of lreq is a token.
//
// Arbiter: one ec_mutex_1 between the requesters r1 and r2, grants g1 and g2.
//
// Every kit inverter of the block is placed by block/row_inverters.tcl, one to a row
// (the mission's Template: kit tap, fill and inverter cells in every row).
module release1 (
  input  wire       clk,
  input  wire       sin,
  output wire [7:0] pout,
  output wire       sout,
  input  wire       lreq,
  input  wire       rack,
  output wire       lack,
  output wire       rreq,
  input  wire       r1,
  input  wire       r2,
  output wire       g1,
  output wire       g2
);
  // shift register
  wire [7:0] q;
  wire q7_n;
  ec_dff_c2mos_1 sr0 (.CLK(clk), .D(sin),  .Q(q[0]));
  ec_dff_c2mos_1 sr1 (.CLK(clk), .D(q[0]), .Q(q[1]));
  ec_dff_c2mos_1 sr2 (.CLK(clk), .D(q[1]), .Q(q[2]));
  ec_dff_c2mos_1 sr3 (.CLK(clk), .D(q[2]), .Q(q[3]));
  ec_dff_c2mos_1 sr4 (.CLK(clk), .D(q[3]), .Q(q[4]));
  ec_dff_c2mos_1 sr5 (.CLK(clk), .D(q[4]), .Q(q[5]));
  ec_dff_c2mos_1 sr6 (.CLK(clk), .D(q[5]), .Q(q[6]));
  ec_dff_c2mos_1 sr7 (.CLK(clk), .D(q[6]), .Q(q[7]));
  assign pout = q;
  sky130_fd_sc_hd__inv_1 so_0 (.A(q[7]), .Y(q7_n));
  sky130_fd_sc_hd__inv_1 so_1 (.A(q7_n), .Y(sout));

  // FIFO control
  wire c0, c1, c2, c3, n1, n2, n3, nr;
  ec_c2a_1 f0 (.A(lreq), .B(n1), .Y(c0));
  ec_c2_1  f1 (.A(c0),   .B(n2), .Y(c1));
  ec_c2_1  f2 (.A(c1),   .B(n3), .Y(c2));
  ec_c2_1  f3 (.A(c2),   .B(nr), .Y(c3));
  sky130_fd_sc_hd__inv_1 fi1 (.A(c1),   .Y(n1));
  sky130_fd_sc_hd__inv_1 fi2 (.A(c2),   .Y(n2));
  sky130_fd_sc_hd__inv_1 fi3 (.A(c3),   .Y(n3));
  sky130_fd_sc_hd__inv_1 fir (.A(rack), .Y(nr));
  assign lack = c1;
  assign rreq = c3;

  // arbiter
  ec_mutex_1 arb (.R1(r1), .R2(r2), .G1(g1), .G2(g2));
endmodule
