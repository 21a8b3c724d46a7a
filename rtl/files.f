robslip_pkg.sv
sync_level.sv
sync_reset.sv
sync_pulse.sv
sync_handshake.sv
clock_buffer.sv
clock_monitor.sv
regs.sv
seq.sv
slip_select.sv
rx_word.sv
rotation_match.sv
deskew.sv
dly_limiter.sv
align.sv
prbs_generator.sv
word_counter.sv
prbs_checker.sv
tx_pattern.sv
robslip_logic.sv
