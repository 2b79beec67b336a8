# bus_arbiter timing: one clock; inputs arrive and outputs leave 20 % into the period.
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set non_clk_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set_input_delay  [expr 0.2 * $clk_period] -clock clk $non_clk_inputs
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $non_clk_inputs
set_load 0.01 [all_outputs]
