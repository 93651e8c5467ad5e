current_design trim_search

create_clock -name clk -period 390.625 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# The quantizer decisions settle a few ns after the strobe edge and hold for a period.
set_input_delay -clock clk -max 30 [get_ports {qp qn}]
set_input_delay -clock clk -min 0.5 [get_ports {qp qn}]

# por_b and trim_en are asynchronous and pass through two-stage synchronisers.
set_false_path -from [get_ports {por_b trim_en}]

set_output_delay -clock clk 20 [get_ports {cal trim[*] busy saturated}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {por_b trim_en qp qn}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
