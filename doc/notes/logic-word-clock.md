# Training logic too slow for clk_hw

The first RTL ran deskew, alignment and the PRBS checker on clk_hw at 250 MHz, with word_valid as a clock enable. A pre-layout timing estimate, before any repair, put its longest path at 26.8 ns against the 4 ns period. That path ran from the run width of a finished deskew run through the width compare, the run choice and the two-sweep check to the state register. After pipelining the run choice one arithmetic step a cycle, the estimate with repair was still 3.4 ns short. The remaining paths were single 7-bit and 8-bit compares and adds, each a ripple of about eight maj3 cells at 0.6 to 0.8 ns each.

The estimate was not the flow. Yosys `synth` was mapped by ABC to sky130_fd_sc_hd at ss_100C_1v60 and timed in OpenROAD, with `repair_design` and `repair_timing` from the second run on, no placement, ideal clocks, wire-load parasitics from the platform's layer RC, a 5% derate early and late, and 0.2 ns of uncertainty.

## Cause

At the slow Liberty corner a flip-flop's clock-to-output and setup take about 1.1 ns of the 3.8 ns left after uncertainty, and the derate takes 5% of the rest, which leaves room for four to six gates. Any arithmetic wider than about 4 bits does not fit in one clk_hw cycle, and the training logic needs 8-bit widths, differences and compares.

## Fix

rx_word's word_clk, a clk_hw register that already divides by two for the word register, now clocks the training logic, and each stage holds at most one 8-bit operation. The word crosses through a copy taken one clk_hw cycle after each load (word_slow), which is stable for 4 ns on both sides of the word_clk edge that reads it. swap and half return to rx_word through clk_hw registers. The flow must declare word_clk as a clock generated from clk_hw, divided by two.

The same estimate then met every path: the worst setup slack was +0.53 ns (word_slow into the deskew word compare, a 4 ns path), +1.5 ns between word clock registers and +1.05 ns from the retimed swap into the word register. Hold was +0.45 ns with ideal clocks. The words now reach alignment two word clocks after they are loaded, so the longest alignment (three slips) takes 17 word clocks instead of the 15 first estimated. The limit is 64.
