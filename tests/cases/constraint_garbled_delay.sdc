current_design radix_converter

set period 31.25
set io_delay [expr {0.2 * $period}]
create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISION BITS
# Each bit is timed from the slice edge that launches its decision (odd stages from the rising
# edge, even stages from the falling edge), with the decision delays measured at ff_hot and ss_hot.
set odd_bits [get_ports {bits[13] bits[11] bits[9] bits[7] bits[5] bits[3] bits[1]}]
set even_bits [get_ports {bits[12] bits[10] bits[8] bits[6] bits[4] bits[2] bits[0]}]
set_input_delay -clock clk -max 4,5 $odd_bits
set_input_delay -clock clk -min 1.4 $odd_bits
set_input_delay -clock clk -clock_fall -max 4.5 $even_bits
set_input_delay -clock clk -clock_fall -min 1.4 $even_bits

# WEIGHT PORT, RESET AND CODE
set_input_delay -clock clk $io_delay [get_ports {rst_n weight_write weight_address[*] weight_data[*]}]
set_output_delay -clock clk $io_delay [all_outputs]
