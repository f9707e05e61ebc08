# RX die logic: ck4r at 4 GHz and the word clock at 1 GHz (times in ps, loads in fF)

current_design rx_logic

set ck4_period 250
set derate 0.05

# Clocks
create_clock -name ck4r -period $ck4_period [get_ports ck4r]
create_generated_clock -name word_clk -source [get_ports ck4r] -divide_by 4 [get_pins word_clock_buffer/Y]

# Derate cells and nets, early and late
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# The gearbox loads raw two ck4r cycles and raw_prev three cycles before the word clock
# rises, and each holds for four, so the word clock has two cycles to take them and
# neither changes again until two cycles after it
set_multicycle_path -setup -start 2 -from [get_clocks ck4r] -to [get_clocks word_clk]
set_multicycle_path -hold -start 2 -from [get_clocks ck4r] -to [get_clocks word_clk]

# Demux outputs on ck4r, the register port and the controls on the word clock
set_input_delay 50 -clock ck4r [get_ports {q[*]}]
set_input_delay 200 -clock word_clk [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_output_delay 200 -clock word_clk [get_ports {cal trim_a[*] trim_b[*] delay[*] req_pattern[*] req_rp[*] req_toggle
  payload_word[*] payload_valid reg_rdata[*] state[*] cause[*] done error}]

# The acknowledge and the reset arrive unclocked; each enters through a two-flop
# synchroniser, bounded by one word clock
set_max_delay 1000 -ignore_clock_latency -from [get_ports {ack_toggle rst_n}]
set_false_path -hold -from [get_ports {ack_toggle rst_n}]

set_load 2 [all_outputs]
