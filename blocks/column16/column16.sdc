# column16 (and column16_kit, which reads this file): the read-out clock CLK for the
# control, the counters' shift stages and the registers; PCLK, the OR16's precharge
# clock, at the same period.  Hits are asynchronous: timed as inputs so every path
# has a figure (the hit-OR and token-chain paths are reported on their own,
# docs/block.md).
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]
create_clock -name pclk -period $clk_period [get_ports PCLK]
set_input_delay  [expr {$clk_period * 0.2}] -clock clk [delete_from_list [all_inputs] [get_ports {CLK PCLK}]]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
