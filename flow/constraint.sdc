current_design rgs_bist

create_clock -name clk -period 10.0 [get_ports clk]

# q from the macro's read access
set_input_delay -clock clk -max 4.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 1.0 [get_ports {q[*]}]

# tm meets the macro's setup and hold at the clk rise
set_input_delay -clock clk -max 9.0 [get_ports tm]
set_input_delay -clock clk -min 0.3 [get_ports tm]

# the macro's input registers sample at the clk rise
set outputs [get_ports {ta[*] td twe bist_done bist_pass}]
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min -0.3 $outputs

# cell delay derate
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
