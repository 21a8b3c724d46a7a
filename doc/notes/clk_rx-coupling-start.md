# clk_rx coupling at the start of the clock benches

## Failure

With the coupled clk_rx (doc/notes/clk_rx-duty-cycle.md) the blocks bench stopped at slow: the clock path's rising-edge delay still moved by 45.9 ps between the two halves of its measuring window, the last 4.2 ns of an 11.5 ns run ("rise delays still move by 45.9 ps, not settled", `signoff sim signoff/robslip.toml blocks --corner slow`, schematic). An earlier attempt at the same design had stopped the same way with 54 ps.

## Cause

The operating point is taken with the clock pad at its static low level. The input pair is then fully unbalanced, and each coupling capacitor charges to the difference between its pair output at that extreme and its inverter's trip point. Once the clock runs, the mean of each pair output moves to its balanced value and the coupled inputs sit a whole half swing off their trip points, so that the first edges are runts and the self-bias takes several nanoseconds to recentre them. Behind clk_rx, the deskew line at code 127 (2.2 ns at slow) kept moving for several periods after clk_rx had settled, because the pulse widths it was given during the start differed from the settled ones.

## Fix

The clock benches now start clk_rx as it runs. The operating point holds the clock pad and the threshold filter at the pad's mean, so both coupling capacitors start at their running charge, and p1 and n1 at the levels that give a low ck_out, so that every node of the line behind it starts at a logic level (`state nodes for .ic` in spice/clk_rx.sp). The pad leaves that state within a few ps, and the clock pad's edges are counted from the first source edge on. The clock-path runs of the blocks bench start their clock at once and were lengthened from 11.5 ns to 15.5 ns, because the line at code 127 still moved by 10.5 ps in 11.5 ns runs with the new start.

The lane and the blocks bench's receiver run had a second failure of the same kind. Their forwarded clock started at 1.5 ns, and while the pad stood still the self-biased inverters recentred on it within about 0.5 ns, so at fast the first falling edge never reached ck, ck2s ran one irregular period, and the tree latency could not be measured ("q0 never changed at a strobe after the clock settled", `signoff sim signoff/robslip.toml lane --corner fast`, schematic). These runs now open with a run-in of four clock periods from 0.05 ns, which bring div2, div4 and skip_sel back to their start states, and every time is read back by the length of the run-in (`RUN_IN` in benches/lane.py). In a copy of the fast receiver run with the run-in, every forwarded edge reached ck as a whole pulse (the first high phase 0.34 ns), and ck2s and ck4 ran on the same phases as before from the fifth nanosecond on.

The circuit itself was not changed for this. On the die the clock runs for microseconds before training starts, and the alignment takes whatever phase the dividers have, so the start-up of the coupling matters only to the benches.
