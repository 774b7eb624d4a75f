# allcells: one clock (CLK) for the kit flops.  The precharge clock PCLK reaches the
# domino CLK pins through the Skerro clock buffers; it is timed as an input
# like the hits, so CTS leaves the Skerro buffers as drawn.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_input_delay  [expr {$clk_period * 0.2}] -clock clk [delete_from_list [all_inputs] [get_ports CLK]]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
