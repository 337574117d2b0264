# ----------------------------------------------------------------------------
# trim_sar.sdc   timing constraints of the trim search logic
# ----------------------------------------------------------------------------

current_design trim_sar

# ============================================================================
# Clock
# ============================================================================

set clock_period  100.0
set input_max     20.0
set input_min     0.1
set output_max    20.0
set output_min    0.0
set request_max   10.0

create_clock -name clk -period $clock_period [get_ports clk]

# ============================================================================
# Ports
# ============================================================================

set inputs  [list [get_ports rst_n] [get_ports cmp]]
set request [get_ports en]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $request
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

set_input_delay  -clock clk -max $input_max  $inputs
set_input_delay  -clock clk -min $input_min  $inputs

# active and wake drive the macro's standby switches and keep the budget of
# the search outputs.
set_output_delay -clock clk -max $output_max $outputs
set_output_delay -clock clk -min $output_min $outputs

# en comes from another clock domain into a two-flop synchroniser, so it has
# no input delay against clk. A max delay instead of a false path keeps its
# wire to the first flop bounded, which holds the en to active latency at two
# to three clocks.
set_max_delay -ignore_clock_latency -from $request $request_max

# ============================================================================
# Derates
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
