# the word clock and the word_clk port's clock are declared after these buffers, so they must
# survive buffer removal and sizing
set_dont_touch [get_cells {word_clock_buffer.buffer word_port_buffer.buffer}]
