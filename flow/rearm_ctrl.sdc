# --------------------------------------------------------------------------
# rearm_ctrl.sdc
# Clock, port budgets and derates of rearm_ctrl
# --------------------------------------------------------------------------

current_design rearm_ctrl

set clk_period 5.0
set io_budget  [expr {0.2 * $clk_period}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]

# ports
set inputs [all_inputs -no_clocks]
set_input_delay  -clock clk $io_budget $inputs
set_output_delay -clock clk $io_budget [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# exceptions
# hit comes from the analog comparator with no relation to clk, so its hold
# check is dropped and its setup check becomes a bound of one period, which
# only keeps the wire to the first synchroniser stage (hit_meta) short.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports hit]
set_false_path -hold -from [get_ports hit]
