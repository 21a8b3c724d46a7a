# Clock start of the lane

The receiver run of the blocks bench starts from the lane's start state with the deskew code at 0 (schematic). When that state held only the dividers and skip_sel, ck did not follow the forwarded clock for its first few nanoseconds. It stayed high for 2.7 ns at typical and 3.5 ns at slow after its first rise, and then gave phases as short as 74 ps at slow and 69 ps at fast before it settled (development runs of the receiver deck). Whether div2 and the ck4 divider count such a pulse depends on a few picoseconds, so the edge whose decision reaches q0 at a given strobe (tree_strobe_edge) was not certain, and a lane with other data, another deskew code or crosstalk from the data line could count its tree bits 2 or 4 edges away from the model.

## Cause

The threshold filter of clk_rx (5.3 kohm and 0.39 pF) started at 0 V, since the clock pad is low at the operating point. Until it had charged above the pad's low level the comparator saw no falling edge, and it then took about 20 ns to settle near the pad's mean. The first pulses left clk_rx with a duty cycle far from 50%, and the deskew line passed them on as runts.

## Fix

`start_state()` in `benches/lane.py` now also starts clk_rx's threshold filter at the pad's mean (midswing_v), and both the lane and the blocks bench's receiver run take their start from it. Every forwarded edge then gives a whole ck pulse from the first, so the edge in q0 at the first strobe after START + 20 ns is the same in the receiver run and the lane. In the first typical lane after the change (schematic), the transistor tree's strobes fell on the model's strobe times and the 17 words replayed under the model's trained swap, half-word phase and slips all equalled the words sent.
