# calibration logic, clocked from the bench at 25 MHz
current_design calibration

set period 40.0
set port_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# bench sources and the analog blocks' inputs
set_input_transition 0.4 [all_inputs]
set_load 0.05 [all_outputs]

set_input_delay $port_delay -clock clk [all_inputs -no_clocks]
set_output_delay $port_delay -clock clk [all_outputs]
