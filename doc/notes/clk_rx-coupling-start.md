# clk_rx redesign for mismatch, not taken in

The first cut of clk_rx measured a duty-cycle error of about 4.8% at 1 sigma of mismatch, against 2% at 3 sigma over 10 samples, and the crossed corners added -9.0% at ss and -40 C (doc/notes/clk_rx-crossed-corners.md). A redesign was simulated in a working copy: a small PMOS pair into res_high_po loads, coupled through cap_mim_m3_1 into two self-biased inverters whose inputs settle at their own trip points through 48 kohm, so that the pair's offset and the inverters' threshold mismatch no longer move the crossing. Its size comments gave 19 times the reference in the tail mirror at l 0.5.

## Failure

With that design in the tree, the blocks bench stopped at slow: the clock path's rising-edge delay still moved by 54 ps between the two halves of its measuring window ("rise delays still move by 54.1 ps, not settled"), and at typical the code-0 clock delay grew from 2101 ps to 2911 ps. The coupling network settles within about 20 ns of start-up, which is longer than the 11.5 ns clock-path runs of the blocks bench allow, and the lane starts its tree count from the first forwarded edge.

## Fix

Not made. The design was not committed, and the first cut stays in the lane. A redesign must settle within the blocks bench's clock-path window (or the bench must start its coupling capacitors at their settled levels, as it does for the threshold filter), keep the lane's start state free of runts, and be held by the 10-sample duty-cycle row that signoff/pending lists as mismatch.
