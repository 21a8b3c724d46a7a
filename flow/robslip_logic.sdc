set hw_period 4.0
set word_period [expr {2 * $hw_period}]
set tx_period 8.0
set cfg_period 10.0

# clocks
create_clock -name clk_hw -period $hw_period [get_ports clk_hw]
create_clock -name clk_tx -period $tx_period [get_ports clk_tx]
create_clock -name clk_cfg -period $cfg_period [get_ports clk_cfg]

# word_clk is declared on the kept buffer after the divider register in
# rx_word, since the tree builder crashes on a clock declared at a register's
# own output
create_generated_clock -name word_clk -source [get_ports clk_hw] -divide_by 2 \
  [get_pins word_clock_buffer.buffer/X]

# the word_clk port clocks code_latch, and it leaves through its own copy of
# the divider and a kept buffer, so it is a clock of its own. It also
# clocks the copies of dly and skp that leave beside it.
create_generated_clock -name word_clk_port -source [get_ports clk_hw] -divide_by 2 \
  [get_pins word_port_buffer.buffer/X]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# tree_q changes 2.156 ns (hold at fast) to 2.349 ns (4 ns less the 1.651 ns
# setup at slow) after the ck4 fall that clk_hw rises on, as measured at the
# tree (Capture timing of the tree, Measured margins)
set_input_delay -clock clk_hw -max 2.349 [get_ports tree_q*]
set_input_delay -clock clk_hw -min 2.156 [get_ports tree_q*]

# register writes come from a host on clk_cfg, with 40% of the cycle outside
set_input_delay -clock clk_cfg -max [expr {0.4 * $cfg_period}] [get_ports {cfg_write cfg_addr* cfg_wdata*}]
set_input_delay -clock clk_cfg -min 0.0 [get_ports {cfg_write cfg_addr* cfg_wdata*}]

# dly and skp must settle between 0.5 ns and 3.5 ns after word_clk rises at
# the port, ahead of its fall, where code_latch passes them on together
set_output_delay -clock word_clk_port -max [expr {$word_period - 3.5}] [get_ports {dly* skp}]
set_output_delay -clock word_clk_port -min -0.5 [get_ports {dly* skp}]

# the fall itself, which flow/timing.tcl reads back against dly's arrival
set_output_delay -clock word_clk_port -clock_fall -max 0.0 -add_delay [get_ports {dly* skp}]

# the word and its clock leave for the receiver's next stage on clk_hw, and
# every other output leaves for a register on its own clock, with 40% of
# the cycle outside. word_clk is the source of word_clk_port, so OpenSTA
# times no data path to it; its edges are timed through dly and skp.
set_output_delay -clock clk_hw -max [expr {0.4 * $hw_period}] [get_ports {word* word_clk}]
set_output_delay -clock clk_hw -min 0.0 [get_ports {word* word_clk}]

# the word register loads only on the beat edge and holds for two clk_hw
# cycles, so the word bits leave with a setup multicycle of two
set_multicycle_path -setup 2 -from [get_clocks clk_hw] -to [get_ports word\[*\]]
set_multicycle_path -hold 1 -from [get_clocks clk_hw] -to [get_ports word\[*\]]
set_output_delay -clock clk_cfg -max [expr {0.4 * $cfg_period}] [get_ports {rdata* en* up fail}]
set_output_delay -clock clk_cfg -min 0.0 [get_ports {rdata* en* up fail}]
set_output_delay -clock clk_tx -max [expr {0.4 * $tx_period}] [get_ports tx_word*]
set_output_delay -clock clk_tx -min 0.0 [get_ports tx_word*]

# crossings: no clock groups, because OpenSTA then drops every max delay
# between the groups without a message. The first flop of each level,
# pulse and handshake synchroniser takes its D from another clock.
set_false_path -to [get_pins *_sync.meta*/D]

# rst_n is released asynchronously into the three reset synchronisers, and
# present sets the clock-lost flop asynchronously
set_false_path -from [get_ports {rst_n present}]

# handshake data is held stable from the request until the acknowledge, so
# it needs only to arrive within one destination period, untorn
foreach {handshake period} [list override_sync $word_period status_sync $cfg_period pattern_sync $tx_period] {
  set held [get_cells $handshake.held*]
  set data_out [get_cells $handshake.data_out*]
  set_max_delay -ignore_clock_latency $period -from $held -to $data_out
  set_false_path -hold -from $held -to $data_out
}

# word_slow changes one clk_hw cycle after each word_clk rise, and rst_hw_n
# is released two clk_hw cycles before the first one, so clk_hw data is
# captured by word_clk at the earlier edge of its hold check
set_multicycle_path -hold 1 -from [get_clocks clk_hw] -to [get_clocks word_clk]

# the same holds for the copies of dly and skp on the word_clk port's clock,
# whose only path from clk_hw is the reset's release
set_multicycle_path -hold 1 -from [get_clocks clk_hw] -to [get_clocks word_clk_port]

# the slip selects and half_hw load only on the clk_hw edge that raises
# word_clk, two clk_hw cycles after the word clock launches slip and half
set slip_loads [get_cells {slip_select.lanes*.select* half_hw*}]
if { [llength $slip_loads] == 0 } {
  error "no slip select or half_hw register found"
}
set_multicycle_path -setup 2 -from [get_clocks word_clk] -to $slip_loads
set_multicycle_path -hold 1 -from [get_clocks word_clk] -to $slip_loads
