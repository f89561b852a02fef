current_design lecor_ctrl

# clocks
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
# div_clk is f_osc / 32, 100 MHz at lock and up to 120 MHz at the oscillator's top of 3.85 GHz in the search
create_clock -name div_clk -period 8.0 [get_ports div_clk]
# cnt_clk is f_osc / 8, 400 MHz at lock and 481 MHz (2.078 ns) at 3.85 GHz, so 488 MHz
create_clock -name cnt_clk -period 2.05 [get_ports cnt_clk]

# every crossing goes through a 2-flop synchroniser or the held-data handshake
set_clock_groups -asynchronous -group {clk_ref} -group {div_clk} -group {cnt_clk}

# the clocks are propagated and derated, so this stands for jitter alone, a few ps from the reference and divider
set_clock_uncertainty 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]
set_load 0.010 [get_ports reg_rdata*]

# register bus, from and to a master on clk_ref
set bus_in [get_ports {reg_addr* reg_wdata* reg_we reg_re}]
set_input_delay -clock clk_ref -max 4.0 $bus_in
set_input_delay -clock clk_ref -min 0.5 $bus_in
set_output_delay -clock clk_ref -max 4.0 [get_ports reg_rdata*]
set_output_delay -clock clk_ref -min 0.0 [get_ports reg_rdata*]

# ord, wide and rst_n enter through 2-flop synchronisers, so their delay only bounds the wire
set async_in [get_ports {ord* wide rst_n}]
set_input_delay -clock clk_ref -max 5.0 $async_in
set_input_delay -clock clk_ref -min 0.5 $async_in

# controls to the analog blocks, half a reference cycle for the wires
set analog_out [get_ports {bias_en tail_en cpl_strong band* cp_en pre cp_code* arm out_en lock cal_fail order_fail}]
set_output_delay -clock clk_ref -max 5.0 $analog_out
set_output_delay -clock clk_ref -min 0.0 $analog_out

# lor and the outputs it gates come from a flop on div_clk's falling edge
set lor_out [get_ports {lor cp_en out_en lock}]
set_output_delay -clock div_clk -clock_fall -max 4.0 -add_delay $lor_out
set_output_delay -clock div_clk -clock_fall -min 0.0 -add_delay $lor_out
