current_design ldo_trim

create_clock -name clk -period 250 [get_ports clk]
set_input_transition 1.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# 5% on every cell and net delay, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {rst_n cmp}]

# comparator decision
# cmp resolves after clk falls and the comparator's latch holds it through the next rising edge
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# reset
# rst_n asserts asynchronously and is released through the two-flop synchroniser, so only its
# propagation to the two flops is bounded
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# code bits and ready
# the divider settles for two cycles, and half a cycle is asked of the logic
set_output_delay -clock clk -max 125 [get_ports {t[*] ready}]
set_output_delay -clock clk -min 0 [get_ports {t[*] ready}]

# comparator enable
# eval starts when clk falls, so cmp_en must reach the clock gate 10 ns ahead of that edge
set_output_delay -clock clk -clock_fall -max 10 [get_ports cmp_en]
set_output_delay -clock clk -min 0 -add_delay [get_ports cmp_en]

# pin loads
# inverter gates of the trim divider and the comparator, as measured at typical
# benches/flow.py measures them again on the netlists under test and rewrites these six lines
set_load 0.0059 [get_ports {t[0]}]
set_load 0.0059 [get_ports {t[1]}]
set_load 0.0059 [get_ports {t[2]}]
set_load 0.0059 [get_ports {t[3]}]
set_load 0.0059 [get_ports {t[4]}]
set_load 0.0030 [get_ports cmp_en]
# ready leaves the regulator for the core's reset logic
set_load 0.010 [get_ports ready]
