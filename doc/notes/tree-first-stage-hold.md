# First-stage hold at slow

The blocks bench measures the setup and hold of every tree capture in its receiver run (schematic). With the output nand of skip_sel at 4 um pull-up and 2 um stacks, the falling-edge capture of the even stream kept 148 ps of hold at slow, 2 ps under the 150 ps that the capture budget requires. Every other capture kept at least 230 ps at slow, and every capture at typical and fast kept at least 269 ps.

## Cause

ck2s fell 0.43 ns after the rising edge of ck at slow, about 80 ps before ck fell. The even stream leaves the retiming latch 194 ps after the falling edge of ck at the earliest, and the falling capture of demux12 needs 116 ps of hold at its pins (capture run of the blocks bench), because it samples on the output of its own clock inverter.

## Fix

The tree was not changed for this. The output nand of skip_sel has since been widened to a 6 um pull-up and 3 um stacks for the load of ck2s, which moves ck2s about 17 ps earlier at slow, and the same capture now keeps 170 ps (blocks bench through `benches/make_params.py`). The margin therefore rests on the strength of that nand. Should it shrink again, a later even stream is the next step: a weaker output buffer in the retiming latch would add to this hold and take from the setup of the same stream, which has over 600 ps at slow.
