# ----------------------------------------------------------------------------
# exs_demo.sdc  clock and port constraints of exs_demo
# ----------------------------------------------------------------------------

create_clock -name clk -period 5.0 [get_ports clk]

set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay  1.0 -clock clk $inputs
set_output_delay 1.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 $inputs
set_load 0.01 [all_outputs]
