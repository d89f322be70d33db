current_design sugel_ctrl

set clk2_period 10.0
set fdiv_period 5.0
set io_fraction 0.2

create_clock -name clk2 -period $clk2_period [get_ports clk2]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]

# FDIV reaches CLK2 only through the Gray counter and its two-flop
# synchroniser, and CLK2 reaches FDIV only through two-flop synchronisers,
# so no path between the two clocks is timed
set_clock_groups -asynchronous -group [get_clocks clk2] -group [get_clocks fdiv]

# register port and status outputs on CLK2
set data_inputs [list psel penable pwrite paddr* pwdata*]
set_input_delay [expr {$clk2_period * $io_fraction}] -clock clk2 [get_ports $data_inputs]
set_output_delay [expr {$clk2_period * $io_fraction}] -clock clk2 [all_outputs]

# rst_n is asserted asynchronously and released through two flip-flops in
# each domain; the released resets are timed as recovery and removal checks
# in their own domains
set_input_delay 0 -clock clk2 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
