current_design radix_converter
create_clock -name clk -period 31.25 [get_ports clk]

# DECISION BITS
set_input_delay -clock clk -min 1.0 [get_ports {bits[13] bits[11] bits[9] bits[7] bits[5] bits[3] bits[1]}]
set_input_delay -clock clk -max 3.5 [get_ports {bits[13] bits[11] bits[9] bits[7] bits[5] bits[3] bits[1]}]
set_input_delay -clock clk -clock_fall 2.0 \
    [get_ports {bits[12] bits[10] bits[8] bits[6] bits[4] bits[2] bits[0]}]

set_input_delay -clock clk 6.25 [get_ports {rst_n weight_write weight_address[*] weight_data[*]}]
