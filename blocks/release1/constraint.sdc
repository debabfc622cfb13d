# release1: the shift register's clock and its ports. The FIFO (lreq, rack, lack, rreq)
# and the arbiter (r1, r2, g1, g2) are self-timed: no clock times them, so they get no
# input or output delay. timing.toml states every value here; block.timing compares the
# SDC the flow wrote (6_final.sdc) with it.
current_design release1
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_delay 1.0 -clock clk [get_ports sin]
set_output_delay 1.0 -clock clk [get_ports {pout[*] sout}]
set_max_transition 1.0 [current_design]
set_max_capacitance 0.05 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
