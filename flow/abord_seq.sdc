current_design abord_seq

set clk_period 1000.0
create_clock -name clkd -period $clk_period [get_ports clkd]

set async_inputs [get_ports {rst_n range_pin}]
set steering_outputs [get_ports {lsb_load[*] msb_load[*] msb_sub[*] half[*] trim4[*] trim5[*] trim6[*] trim7[*] dump_join comp_en range_q ready calfail}]

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# one switch-driver inverter in the core and its wire
set_load 0.010 [all_outputs]

# d changes 200 ns after CLK at the earliest and settles by the next CLK edge,
# and CLKD lags CLK by 30 to 150 ns
set_input_delay -clock clkd -min 50.0 [get_ports {d[*]}]
set_input_delay -clock clkd -max [expr {$clk_period - 30.0}] [get_ports {d[*]}]

# cmp is the comparator's latch, set within 6 ns of the CLK edge, so it changes
# 150 to 24 ns before the CLKD edge that samples it
set_input_delay -clock clkd -min [expr {$clk_period - 150.0}] [get_ports cmp]
set_input_delay -clock clkd -max [expr {$clk_period - 24.0}] [get_ports cmp]

# rst_n asserts asynchronously and range_pin enters a synchroniser, so neither
# has a clocked check. The zero input delay only starts their paths, and the
# 10 ns bound, far inside one clock, replaces the setup and recovery checks.
set_input_delay -clock clkd 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# steering and trim settle within 25 ns of the CLKD edge, a small part of the
# 500 ns that each trim step is given with the reset closed, and may change
# as soon as the edge has passed because the comparator decided 24 ns before it
set_output_delay -clock clkd -max [expr {$clk_period - 25.0}] $steering_outputs
set_output_delay -clock clkd -min 0.0 $steering_outputs

# reset is clkd gated by ready, so clkd reaches the port as data on both edges.
# Each edge of reset, and its change when ready moves, is bounded at 25 ns from
# the CLKD edge that causes it. The output delay is zero so that the bound is
# the whole budget. When ready rises, reset is cut to a pulse of about 1 ns,
# which is harmless because the dump join closes on the same edge.
set_output_delay -clock clkd 0.0 [get_ports reset]
set_max_delay 25.0 -from [get_clocks clkd] -to [get_ports reset]
set_min_delay 0.0 -from [get_clocks clkd] -to [get_ports reset]
