// 4-stage C-element FIFO control (Muller pipeline), written by hand.
// Stage i: C-element A = request from stage i-1 (stage 0: req_in),
//          B = inverted acknowledge = NOT(C output of stage i+1) (last stage: NOT ack_in).
// ack_out is stage 0's C output, req_out is stage 3's C output.
// The C-element is ec_c2_1 (A, B -> Y). block/build.py maps it onto the cell of a
// section of block/celement.cfg.
// Beside the FIFO, one double-height flip-flop ec_dff_c2mos_1 (CLK, D -> Q) samples
// req_out on the rising edge of clk into req_q: it puts a double-height row into the
// block (block/flipflop.cfg names its views).
module fifo4 (req_in, ack_in, req_out, ack_out, clk, req_q);
  input  req_in;
  input  ack_in;
  output req_out;
  output ack_out;
  input  clk;
  output req_q;

  wire c1, c2;                  // C outputs of stages 1 and 2 (stage 0 = ack_out, stage 3 = req_out)
  wire ackn0, ackn1, ackn2, ackn3;  // inverted acknowledges into the B inputs

  ec_c2_1 c_0 (.A(req_in), .B(ackn0), .Y(ack_out));
  ec_c2_1 c_1 (.A(ack_out), .B(ackn1), .Y(c1));
  ec_c2_1 c_2 (.A(c1), .B(ackn2), .Y(c2));
  ec_c2_1 c_3 (.A(c2), .B(ackn3), .Y(req_out));

  sky130_fd_sc_hd__inv_1 i_0 (.A(c1), .Y(ackn0));
  sky130_fd_sc_hd__inv_1 i_1 (.A(c2), .Y(ackn1));
  sky130_fd_sc_hd__inv_1 i_2 (.A(req_out), .Y(ackn2));
  sky130_fd_sc_hd__inv_1 i_3 (.A(ack_in), .Y(ackn3));

  ec_dff_c2mos_1 ff_0 (.CLK(clk), .D(req_out), .Q(req_q));
endmodule
