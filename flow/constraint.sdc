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

# The macro's input latches and predecoder get the last 5 ns before the
# edge. The latches close behind the macro's own clock buffer, so every
# output holds for 0.5 ns after the edge.
set_output_delay -clock clk -max 5.0 [all_outputs]
set_output_delay -clock clk -min -0.5 [all_outputs]

# TRIM moves in an idle cycle and must settle by the falling edge.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports trim*]
