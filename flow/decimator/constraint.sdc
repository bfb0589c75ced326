# Thimod decimator constraints

current_design thimod_decimator

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {dout rst_n}]
set_load 0.01 [all_outputs]

# dout from the modulator's output buffer
# Least and greatest clock-to-dout delay after the rising edge at the clk pin with 150 fF on
# the pin (idle.dout_rise_delay_ns and idle.dout_fall_delay_ns of signoff sim idle --corner
# tt,slow,fast --samples 0, at -40, 27 and 105 C, schematic cells with the extracted op-amp):
# 0.362 ns at fast, -40 C and 0.726 ns at slow, -40 C, rounded outwards.
# The first register takes dout on the falling edge, so the hold check lies half a clock away.
set dout_delay_min 0.36
set dout_delay_max 0.73
set_input_delay -clock clk -min $dout_delay_min [get_ports dout]
set_input_delay -clock clk -max $dout_delay_max [get_ports dout]

# rst_n from a reset synchroniser on clk
set_input_delay -clock clk -min 0.2 [get_ports rst_n]
set_input_delay -clock clk -max 2.0 [get_ports rst_n]

# Word to the next register on clk
set_output_delay -clock clk -min 0.0 [all_outputs]
set_output_delay -clock clk -max 2.0 [all_outputs]
