// block.sim's port reader on a made-up routed netlist: `b` is in the port list with no
// direction anywhere, which must be refused by name (tests/test_block_sim.py).
module blk (a,
    b,
    y);
 input a;
 output [1:0] y;
 wire n;
 sky130_fd_sc_hd__inv_1 u0 (.A(a), .Y(y[0]));
endmodule
