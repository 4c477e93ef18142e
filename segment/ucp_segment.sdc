# Pad-frame segment constraints
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk_pad]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Board
set inputs [get_ports {b_pad}]
set outputs [get_ports {b_pad q_pad x4_pad x30_pad t30_pad}]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports {clk_pad b_pad}]
set_load 5.0 $outputs

# Budgets against the clock pin's edge
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max 4.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
# The kit's analog pad has a typical timing view only
set_timing_derate -cell_delay -early 0.90 [get_lib_cells */sg13g2_IOPadAnalog]
set_timing_derate -cell_delay -late 1.10 [get_lib_cells */sg13g2_IOPadAnalog]
