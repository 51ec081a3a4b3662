# CLOCK
create_clock -name clk -period 50000 [get_ports clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR DECISION
# bit_in comes from the comparator's SR latch, which is clocked in phi1 after clk falls and then
# holds the decision until the next fall. 5 us covers the phase gap and the decision at ss_cold.
set_input_delay -clock clk -clock_fall -max 5000 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0 [get_ports bit_in]

# HOST RESET
# rst_n is asynchronous. Its release needs no removal check, because every register leaves reset
# holding the value that it loads in the first cycle after it (only the lowest bit of the hold
# counter steps). Its delay is still bounded, to a tenth of a half cycle, and the bound takes in
# the latch setup at rst_req below.
set_max_delay 2500 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CLOCK GENERATOR
# The clock generator passes rst_req through a latch that is open in phi2 and closes as clk falls.
set_output_delay -clock clk -clock_fall -max 1000 [get_ports rst_req]
set_output_delay -clock clk -clock_fall -min 0 [get_ports rst_req]

# HOST
set_output_delay -clock clk -max 5000 [get_ports {code[*] valid}]
set_output_delay -clock clk -min 0 [get_ports {code[*] valid}]
