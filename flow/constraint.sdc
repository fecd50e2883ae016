# Trim decoder constraints

# Budget the trim pins on a virtual clock
# The trim procedure sets a code and then waits tens of microseconds for the amplifier to settle,
# so 50 ns from the trim register to the DAC switches is relaxed. The register and its route take
# the first 20 ns and the DAC's switches are given the last 20 ns, which leaves 10 ns to the decoder.
set clk_period 50
create_clock -name trim_budget -period $clk_period
set_input_delay -clock trim_budget -max 20 [all_inputs]
set_input_delay -clock trim_budget -min 0 [all_inputs]
set_output_delay -clock trim_budget -max 20 [all_outputs]
set_output_delay -clock trim_budget -min 0 [all_outputs]

# Drive the inputs
set_input_transition 0.2 [all_inputs]

# Load the outputs with the DAC
# Each mag bit drives the gate of one ladder leg (W 0.5 um, L 10 um, about 5 um2 of thin oxide at
# some 15 fF/um2) and a small inverter, so it is loaded with 100 fF. The sign bit drives only
# two small gates, taken as 10 fF with its route.
set_load 0.1 [get_ports {mag[*]}]
set_load 0.01 [get_ports sign]

# Limits of the cell library
set_max_fanout 8 [current_design]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
