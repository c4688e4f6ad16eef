current_design sequencer

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set data_inputs [get_ports {en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 300 $data_inputs
set_input_delay -clock clk -min 0 $data_inputs

# EN and RST_N are asynchronous and only clear the reset synchroniser, which takes up
# a release near the clock edge, so they keep the recovery bound and lose the removal check.
set_false_path -hold -from $data_inputs

# OUTPUTS
# BIAS_EN, AMP_EN and CLAMP drive the level shifters' VDDD inverters and input
# devices, READY the MCU's logic.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 300 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
