# isa_logic constraints for the stock flow and make sta

current_design isa_logic

# 50 MHz update clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Inputs from the transceiver's digital side, launched on the same clock
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -max 10.0 -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs

# Outputs into the kit buffers ahead of the switch drivers, which act on them at once. The
# settling budget gives the flip-flops and buffers 1 ns from the clock edge, and the second
# nanosecond here covers the clock tree ahead of the flip-flops.
set_load 0.01 [all_outputs]
set_output_delay -max 18.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
