# A virtual clock times the chains from port to port; the block has no register and no clock tree
create_clock -name vclk -period 2.0
set_input_delay 0.2 -clock vclk [all_inputs]
set_output_delay 0.2 -clock vclk [all_outputs]
set_load 0.005 [all_outputs]
set_input_transition 0.04 [all_inputs]
