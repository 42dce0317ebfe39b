# CLOCK
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en decision extend}]
# The comparator strobes while clk is low, so decision follows the falling edge (about 1 ns in its bench).
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports decision]
# en is asynchronous: the two-flop synchroniser times its release, and the bound keeps its wire short.
# Its input delay only names a clock for check_setup; the bound replaces the recovery check.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
# extend is an asynchronous level too, and reaches only the output cancel_on, through one gate. With no input
# delay that path keeps the outputs' 5 ns, the bound of en; a max delay would take the output delay off it again.
set_input_delay -clock clk 0.0 [get_ports extend]
set_false_path -hold -from [get_ports extend]

# OUTPUTS
# code must settle within 5 ns of the rising edge, which leaves the front end 20 ns before the strobe.
set_output_delay -clock clk -max [expr {$period - 5.0}] [get_ports {code[*] en_cmp done cancel_on}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] en_cmp done cancel_on}]
# DAC switches, comparator gate, the range mode's switch and read-back buffers, 10 fF each.
set_load 0.01 [get_ports {code[*] en_cmp done cancel_on}]
