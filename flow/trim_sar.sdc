create_clock -name clk -period 195.3125 [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_max_transition 1.5 [current_design]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {RESET_N Y START LOAD CODE[*]}]
set_load 0.02 [get_ports {TRIM[*]}]
set_load 0.05 [get_ports DONE]

# Y leaves the comparator's output latch 0 to 15 ns after PH1 rises, which is 97.7 ns after CLK
set_input_delay -clock clk -max 115.0 [get_ports Y]
set_input_delay -clock clk -min 95.0 [get_ports Y]

# TRIM must settle before the next PH1 (97.7 ns after CLK) with time left for the DAC decode;
# the tester reads DONE on its own clock, held to the same budget
set_output_delay -clock clk -max 100.0 [get_ports {TRIM[*] DONE}]
set_output_delay -clock clk -min 0.0 [get_ports {TRIM[*] DONE}]

# START, LOAD and the release of RESET_N come from the tester with no relation to CLK and
# end on synchronisers. CODE is held while LOAD is high and is taken at least two clocks
# after LOAD rises. Each keeps a bound on its wire instead of a clocked check.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {RESET_N START LOAD CODE[*]}]
set_false_path -hold -from [get_ports {RESET_N START LOAD CODE[*]}]
