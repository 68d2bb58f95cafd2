# CLOCK
create_clock -name clk -period 781.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.035 [all_outputs] ;# level shifter input and 30 fF of wire

# INPUTS
# code, strobe, rst_n and pd come from registers of the chip's logic on the same clk. That logic may use
# half the step, and -min 0 gives no credit for its clock-to-output delay, so the inputs get hold repair.
set inputs [get_ports {code[*] strobe rst_n pd}]
set_input_delay -clock clk -max 390.625 $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
# The selects, signs and resets feed the banks' level shifters, which are not clocked. Every output must
# settle within 20 ns of the clk edge, so the drivers' 50 ns and the array's settling fit in the step.
set_output_delay -clock clk -max 761.25 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
