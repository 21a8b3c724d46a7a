# the divider and its port copy load the same D on the same clock, and
# synthesis would merge them into one register
set registers {rx_word$*/w:word_clk rx_word$*/w:word_clk_root %u %ci1 rx_word$*/c:* %i}
setattr -set keep 1 {*}$registers
select -assert-count 2 {*}$registers
