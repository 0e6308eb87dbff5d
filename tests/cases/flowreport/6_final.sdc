current_design vg_testctl
create_clock -name core_clock -period 20.0000 [get_ports {clk}]
set_clock_uncertainty 0.2500 core_clock
set_propagated_clock [get_clocks {core_clock}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
