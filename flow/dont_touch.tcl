# word_clk is declared on this buffer's output, so it must survive buffer removal and sizing
set_dont_touch [get_cells word_clock_buffer.buffer]
