current_design sar_cal

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# 5 % on every cell and net delay
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
# The outputs drive standard-cell buffers on the analog top.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's NOR latch changes cmp after the strobe rises on the falling clock edge.
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# The trim code, strobe, done and half cross to the DAC switches and the comparator.
set_output_delay -clock clk -max 50.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is released asynchronously. Every flop but count[0] and boost_held holds its reset value
# on the first edge after release, so the release gets a bound on its delay and no removal check. The zero
# input delay only gives it an arrival, since set_max_delay replaces the clock's requirement.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 100.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CSEN is asynchronous. It passes gates to csen_on and boost, and boost_held samples it only on
# the first edge after release, where a change near the edge gives either level. Like rst_n it
# gets a bound on its delay and no hold check.
set_input_delay -clock clk 0.0 [get_ports csen]
set_max_delay 100.0 -ignore_clock_latency -from [get_ports csen]
set_false_path -hold -from [get_ports csen]
