# ============================================================================
# ctcss_decoder.sdc  --  timing constraints of the CTCSS decoder
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 3968.254

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] [get_ports rst_n]
set_input_delay  {*}$outside -min 0.1                         [get_ports rst_n]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                         [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous tone
# ----------------------------------------------------------------------------

# tone goes only into the two-flip-flop synchroniser and has no clock of its
# own. It is given clk for the input delay alone, then its path to the first
# stage is held to a bound and its hold check is dropped.
set_input_delay 0.0 -clock clk [get_ports tone]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports tone]
set_false_path -hold -from [get_ports tone]
