current_design sar_ctrl

set clk_period 250.0
set io_budget [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# start
set_input_delay -clock clk -max $io_budget [get_ports start]
set_input_delay -clock clk -min 0.0 [get_ports start]

# dec follows the comparator strobe at the falling edge and settles within 20 ns at ss
set_input_delay -clock clk -clock_fall -max 25.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dec]

# pd is asynchronous. A rising edge 0.5 ns after its fall must be counted, so its fall is timed as arriving
# 0.5 ns before an edge, against the synchroniser's recovery time. An earlier edge is never counted, so
# removal is not checked.
set recovery_window 0.5
set_input_delay -clock clk [expr {$clk_period - $recovery_window}] [get_ports pd]
set_false_path -hold -from [get_ports pd]

# outputs to the analog part
set outputs [all_outputs]
set_output_delay -clock clk -max $io_budget $outputs
set_output_delay -clock clk -min 0.0 $outputs
