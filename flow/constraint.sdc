# ============================================================================
# constraint.sdc    BIST clock, macro ports and derates
# ============================================================================

current_design bist

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs -no_clocks]

# Q is valid at most 5 ns after the edge. Its earliest change is taken as
# the edge itself because the macro gives no hold figure for Q.
set_input_delay -clock clk -max 5.0 [get_ports q*]
set_input_delay -clock clk -min 0.0 [get_ports q*]

set_input_delay -clock clk -max 4.0 [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.0 [get_ports {rst_n start}]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

set_load 0.02 [all_outputs]

# The processor takes done, flag and kept_code with 5 ns before its edge and
# 0.5 ns of hold after it.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min -0.5 [all_outputs]

# The datasheet's input timing (its ports section): CEN, WEN, A and D stable
# from 9.7 ns before the macro's rising edge until 1 ns after it.
set macro_inputs [get_ports {cen wen address* data*}]
set_output_delay -clock clk -max 9.7 $macro_inputs
set_output_delay -clock clk -min -1.0 $macro_inputs

# TRIM moves in an idle cycle and must settle by the falling edge.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports trim*]
