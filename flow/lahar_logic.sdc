# lahar_logic constraints for the ASAP7 flow (ps, fF)
current_design lahar_logic

# clocks
# clk_word comes from the same divider as clk_1g and rises 20 to 40 ps after a rising edge of it.
# clk_ref is the reference word clock, asynchronous to both.
create_clock -name clk_ref  -period 2000 [get_ports clk_ref]
create_clock -name clk_word -period 2000 [get_ports clk_word]
create_clock -name clk_1g   -period 1000 [get_ports clk_1g]
set_clock_latency -source -early 20 [get_clocks clk_word]
set_clock_latency -source -late  40 [get_clocks clk_word]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ports
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# The 1:8 outputs change every 500 ps and are taken on both edges of clk_1g. In the transistor lane
# (sign-off run of 9a5313a, four corners and both slow corners with doubled wire loads) the last
# change came at least 224.5 ps before a clk_1g edge at the logic's pins (slow_hot, doubled loads)
# and the next at least 257.0 ps after it (fast_cold). The delays below keep 4.5 and 7 ps of guard
# on those, and the lane bench fails where its own handoff leaves either side (logic_input_margin_ps).
# The logic's own clock tree comes off the hold side, which is why the clocks are propagated from
# the pin.
set lane_inputs [get_ports {d[*] e[*]}]
set_input_delay -clock clk_1g -max 280 $lane_inputs
set_input_delay -clock clk_1g -min 250 $lane_inputs
set_input_delay -clock clk_1g -clock_fall -max 280 -add_delay $lane_inputs
set_input_delay -clock clk_1g -clock_fall -min 250 -add_delay $lane_inputs

# register port and reset from the host, a fifth of clk_ref
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] rst_n}]
set_input_delay -clock clk_ref 400 $host_inputs
set_output_delay -clock clk_ref 400 [get_ports {reg_rdata[*] reg_ready state[*]}]

# The mixers' line latches close on the rising edge of clk_word; pi_sel is launched on the falling
# edge and must settle 200 ps before the latches close, for the wiring and the latches' setup.
set_output_delay -clock clk_word -max 200 [get_ports {pi_sel[*]}]
set_output_delay -clock clk_word -min 0 [get_ports {pi_sel[*]}]

# word to the host, a fifth of clk_word
set_output_delay -clock clk_word 400 [get_ports {word_data[*] word_edge[*] word_valid}]

# The trims, CTLE code, mute, power-down and rstb are levels to the analog blocks. The calibration
# and the sequencer wait at least 16 words after each change, so one clock period bounds them.
set_output_delay -clock clk_word 0 [get_ports {trim_d0[*] trim_e0[*] trim_d1[*] trim_e1[*]}]
set_output_delay -clock clk_ref 0 [get_ports {ctle_code[*] mute pd rstb}]

# clk_logic is brought out to be watched and no register outside takes data on it.
set_false_path -to [get_ports clk_logic]

# Crossings between clk_ref and the lane's clocks pass through synchronisers and handshaked
# bundles. Each keeps a bound of one word clock from flop to flop, and no hold check.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks {clk_word clk_1g}]
set_max_delay 2000 -ignore_clock_latency -from [get_clocks {clk_word clk_1g}] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks {clk_word clk_1g}]
set_false_path -hold -from [get_clocks {clk_word clk_1g}] -to [get_clocks clk_ref]
