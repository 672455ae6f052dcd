# ph1 at 2.56 MHz
create_clock -name ph1 -period 390.625 [get_ports ph1]
# Jitter and margin on setup only, because hold is checked on one edge.
set_clock_uncertainty -setup 0.5 [get_clocks ph1]

# chop changes 198 ns before each ph1 rise, so it arrives 192.625 ns after the
# previous one.
set_input_delay 192.625 -clock ph1 [get_ports chop]
set_input_transition 1.0 [get_ports {ph1 chop enable}]

# enable is asynchronous. It only resets flops and gates the outputs, and every
# flop but the synchronizer's first holds its reset value on the first ph1
# edge after release, so no path from it is timed.
set_false_path -from [get_ports enable]

# Outputs settle while ph1 is high, 188 ns, before the comparator fires.
set_output_delay [expr {390.625 - 188.0}] -clock ph1 [all_outputs]
set_load 0.02 [all_outputs]
