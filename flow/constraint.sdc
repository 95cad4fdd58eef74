# adc_ctrl in the column periphery, 25 MHz column clock

current_design adc_ctrl

# clocks
create_clock -name clk -period 40 [get_ports clk]

# The hold flop is clocked by the hit pulse itself. Its period means nothing, since no path
# between hit and clk is timed.
create_clock -name hit -period 40 [get_ports hit]

# hit and clk are unrelated. hold reaches the clk domain only through the two-flop
# synchroniser, and clearing releases the hold flop's reset with no relation to the next hit.
set_false_path -from [get_clocks hit] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -to [get_clocks hit]

# rst_n is asserted and released asynchronously
set_false_path -from [get_ports rst_n]

# ports
# The bit-latch lines move only after strobe rises (1 ns at the earliest) and settle
# across the column within half a clock.
set_input_delay -clock clk -max 20 [get_ports {p[*] n[*] s[*]}]
set_input_delay -clock clk -min 1 [get_ports {p[*] n[*] s[*]}]

# Column readout and the pixel's hold and strobe lines take a quarter clock before they settle.
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_2 [get_ports {rst_n p[*] n[*] s[*]}]
set_load 0.01 [all_outputs]

# derate, 5 % either way
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
