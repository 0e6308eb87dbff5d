current_design vg_testctl

# CLOCK
create_clock -name core_clock -period 20 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks core_clock]

# ASYNCHRONOUS INPUTS
# The requests reach only the first stage of their synchronisers, and rst_n
# only the reset synchroniser's clears, so no path from them is timed.
set_false_path -from [get_ports {rst_n test_req read_out}]
set_input_transition 0.5 [get_ports {rst_n test_req read_out}]

# OUTPUTS
set_output_delay 4 -clock core_clock [get_ports {test_en det_sel ready}]
set_load 0.02 [get_ports {test_en det_sel ready}]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05
