current_design bonsam_trim

# The logic takes one decision per read, so its clock runs at one cycle per
# read slot, and the fastest read slot of the line is 80 ns.
set period 80.0
create_clock -name clk -period $period [get_ports clk]

# The range register takes fast at the end of each write strobe, which is
# high for 15.3 ns of the 16 ns write slot.
create_clock -name write -period 16.0 -waveform {0 15.3} [get_ports write]

# The two clocks share no register path, only ports, and each port is timed
# against each clock on its own.
set_clock_groups -asynchronous -group clk -group write

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# trim clock ports; the line sets start and fast 10 ns ahead of the first
# trim clock of a calibration
set port_delay [expr {0.2 * $period}]
set_input_delay -clock clk [expr {$period - 10.0}] [get_ports {start fast}]
set_input_delay -clock clk $port_delay [get_ports rst_n]
set_output_delay -clock clk $port_delay [all_outputs]

# cmp must settle 10 ns before the clock edge, so cclk must lead the edge by
# 10 ns more than the comparator takes to decide
set_input_delay -clock clk [expr {$period - 10.0}] [get_ports cmp]

# write strobe ports: fast settles before the strobe rises and holds until
# the next write slot begins, 0.7 ns after the strobe falls
set_input_delay -clock write -add_delay 0 [get_ports {fast rst_n}]
set_output_delay -clock write -clock_fall -add_delay 3.2 [get_ports code*]

set_load 0.01 [all_outputs]
