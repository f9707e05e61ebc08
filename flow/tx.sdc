# TX die logic: ck4 at 4 GHz and the word clock at 1 GHz (times in ps, loads in fF)

current_design tx_logic

set ck4_period 250
set derate 0.05

# Clocks
create_clock -name ck4 -period $ck4_period [get_ports ck4]
create_generated_clock -name word_clk -source [get_ports ck4] -divide_by 4 [get_pins word_clock_buffer/Y]

# Derate cells and nets, early and late
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# The gearbox loads a word on the fourth quarter-rate cycle, two ck4 cycles after
# the word clock rises, so words from tx_ctrl have two cycles to reach it
set_multicycle_path -setup -end 2 -from [get_clocks word_clk] -to [get_clocks ck4]
set_multicycle_path -hold -end 1 -from [get_clocks word_clk] -to [get_clocks ck4]

# Nibbles launched on a rising edge of ck4 reach the serialiser, which takes them at the
# next rising edge: 25 ps before it for its setup, and not before 10 ps after the launching
# edge for its hold
set_output_delay -max 25 -clock ck4 [get_ports {d[*]}]
set_output_delay -min -10 -clock ck4 [get_ports {d[*]}]
set_input_delay 200 -clock word_clk [get_ports {payload_word[*]}]
set_output_delay 200 -clock word_clk [get_ports {tx_ready idle rp[*] ack_toggle}]

# The sideband request and the reset arrive from the other die or the pad unclocked;
# each enters through a two-flop synchroniser, bounded by one word clock
set_max_delay 1000 -ignore_clock_latency -from [get_ports {req_pattern[*] req_rp[*] req_toggle rst_n}]
set_false_path -hold -from [get_ports {req_pattern[*] req_rp[*] req_toggle rst_n}]

set_load 2 [all_outputs]
