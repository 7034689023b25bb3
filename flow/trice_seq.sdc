create_clock -name clk -period 10 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# OUTPUTS TO THE ANALOG BLOCKS
# Every output must settle within 3 ns of the clock edge, so the PA driver and the comparators
# see each burst edge early in its cycle.
set_output_delay -max 7 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# COMPARATOR RESULTS
# cmp_lo and cmp_hi follow strobe by at most the comparator's 2 ns decision, so they arrive
# within 5 ns of the clock edge that raised strobe.
set_input_delay -max 5 -clock clk [get_ports {cmp_lo cmp_hi}]
set_input_delay -min 0.5 -clock clk [get_ports {cmp_lo cmp_hi}]

# TESTER RESET
set_input_delay -max 2 -clock clk [get_ports rst_n]
set_input_delay -min 0.5 -clock clk [get_ports rst_n]

# ASYNCHRONOUS TESTER PINS
# start only reaches the synchroniser, so it keeps a bound on its wire but no hold check.
set_max_delay 5 -ignore_clock_latency -from [get_ports start]
set_false_path -hold -from [get_ports start]

# pa_en is a static level that the tester sets before a test, so its pass-through to pa_on has
# no clock to meet.
set_false_path -from [get_ports pa_en]
