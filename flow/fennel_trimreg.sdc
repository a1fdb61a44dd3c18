# ----------------------------------------------------------------------------
# fennel_trimreg.sdc  Timing of the trim register
# ----------------------------------------------------------------------------

current_design fennel_trimreg

# ----------------------------------------------------------------------------
# Tester interface clock, 10 MHz
# ----------------------------------------------------------------------------
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports CLK]

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------
# The tester changes RST_N, LD and TRIM between 10 and 40 ns after the
# rising edge of CLK.
set data_inputs [get_ports {RST_N LD TRIM[*]}]

set_input_delay -clock clk -max 40.0 $data_inputs
set_input_delay -clock clk -min 10.0 $data_inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# CODE feeds the level shifters of the macro, which hold no clock, so a
# fifth of the period is kept for the route to them.
set_output_delay -clock clk [expr {0.2 * $clk_period}] [all_outputs]
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
