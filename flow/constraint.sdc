set period 7812.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set static_inputs [get_ports {rst_n trim_override trim_pins[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {therm[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $static_inputs
# a kit buffer's input and the wire to it, ahead of each analog switch
set_load 0.01 [all_outputs]

# clk is CLK inverted: therm changes at CLK rising, half a period after clk rises, and the
# comparators resolve within a quarter period
set_input_delay -max [expr {0.75 * $period}] -clock clk [get_ports {therm[*]}]
set_input_delay -min [expr {0.5 * $period}] -clock clk [get_ports {therm[*]}]
# static pins, settled within a quarter period of an edge
set_input_delay -max [expr {0.25 * $period}] -clock clk $static_inputs
set_input_delay -min 0 -clock clk $static_inputs
# the reset releases at any time: release1 and release2 take it in, and the search's
# registers load their reset values until release2 rises, so removal is not checked
set_false_path -hold -from [get_ports rst_n]
# outputs settle before the comparators next decide
set_output_delay -max [expr {0.5 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
