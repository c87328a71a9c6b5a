# ------------------------------------------------------------------------------
# constraint.sdc        Timing constraints of tm_ctrl, 64 MHz
# ------------------------------------------------------------------------------

current_design tm_ctrl

# ---------------------------------------------------------------- clock
set period 15.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# code comes from the DAC driver latches, which take it on the delayed clock
# about 1 ns after clk, so its least delay is taken from there.
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports {code[*]}]
set_input_delay -clock clk -min 1.0                     [get_ports {code[*]}]
set_input_delay -clock clk -max [expr {0.3 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min 1.0                     [get_ports rst_n]

# test_en and tester_ready come from the tester with no relation to clk and
# pass two synchroniser flops, so only their setup bound is kept.
set asynchronous [get_ports {test_en tester_ready}]
set_input_delay -clock clk -max [expr {0.3 * $period}] $asynchronous
set_input_delay -clock clk -min 0.0                     $asynchronous
set_false_path -hold -from $asynchronous

set_output_delay -clock clk -max [expr {0.3 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                     [all_outputs]
