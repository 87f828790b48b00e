# Oropipe correction logic constraints

current_design oropipe_dec

# p1 at the high range
set period 25.0
create_clock -name p1 -period $period [get_ports p1]
set_clock_uncertainty 0.25 [get_clocks p1]

# d1 d0 leave the decode's hold latch half a period after the rise of p1, and settle through the
# level-down within 3 ns more, so they are timed from the previous rise.
set_input_delay -clock p1 -max [expr {0.5 * $period + 3.0}] [get_ports {d1 d0}]
set_input_delay -clock p1 -min [expr {0.5 * $period}] [get_ports {d1 d0}]

# back end code, reset and the code's reader, all on p1
set_input_delay -clock p1 -max [expr {0.4 * $period}] [get_ports {backend[*] rst_n}]
set_input_delay -clock p1 -min 0.0 [get_ports {backend[*] rst_n}]
set_output_delay -clock p1 -max [expr {0.4 * $period}] [get_ports {code[*]}]
set_output_delay -clock p1 -min 0.0 [get_ports {code[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
