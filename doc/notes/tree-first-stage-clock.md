# First demux stage clocked through a buffer

The first rx_slice clocked the two 500 MHz demux12 cells from a clk_buf copy of ck2s. In `benches/skip.sp` (schematic) that copy reached the first stage 0.653 ns after the rising edge of ck at slow, 0.504 ns at typical and 0.400 ns at fast. The 1 Gb/s streams change at the falling edge of ck plus the slicer's or the retiming latch's clk-to-q, which is 0.79 to 0.89 ns after the rising edge at slow (`benches/blocks/slicer_check.sp`, `benches/blocks/tree_check.sp`). The falling-edge capture of demux12 needs 85 ps of hold at slow, so only about 65 ps of hold was left against the 150 ps that the capture budget requires.

## Cause

div2, skip_sel and clk_buf add up to 0.65 ns at slow, while the stream window is centred about 0.35 ns after the rising edge of ck. The buffer alone was 0.29 ns of that.

## Fix

ck2s now drives the first stage directly, and clk_buf only inverts ck2s for the ck4 divider. The output NAND of skip_sel was doubled in width to carry the two demux12 clocks, the buffer input and about 100 um of wire. With that load `benches/skip.sp` gives ck2s 0.407 ns after the rising edge of ck at slow and 0.245 ns at fast, which leaves at least 0.30 ns of hold and 0.48 ns of setup (doc/timing.rst). The skip rows are unchanged: every slip is within 2 UI plus or minus 0.001 and the shortest phase is 0.988 ns.
