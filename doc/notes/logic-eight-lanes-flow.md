# Eight-lane logic against the flow

## Failure

The logic was written for eight lanes on the one clock path: a LANES parameter (8 by default), each lane's slip of 0 to 2 UI from a second held bit, rotation match on every lane with the shared skips and half-word phase taken from the earliest lane, a pass map of every lane in every sweep with lanes left out for holes or a narrow run, and each lane's PRBS7 seed and error count. Its training testbench passed 66 cases with eight lanes (every offset, a lane a UI late and a lane a UI early at each offset, a lane dead, narrow, at 1e-3 or 4 codes later) and 29 with one, and the link model's 114 cases gave the same lines on its one-lane build. Generic synthesis gave 14,759 cells for eight lanes and 3,741 for one, against 2,901 before.

The flow bench on the one-lane build (`python3 flow/run.py` with LANES = 1, sky130hd, ss 100 C 1.60 V and ff -40 C 1.95 V, routed) then missed three of its checks: setup slack at slow -0.093 ns, on a path from a clk_cfg input through two hold buffers of 1.1 and 1.25 ns into seq's retry count, and -0.06 ns from align's slip register on the word clock to swap_hw on clk_hw; dly's spread at slow 362 ps against the 300 ps of flow_dly_spread; and 118 maximum-delay path ends for 119 handshake data bits, one of them constant in the one-lane build. It routed 4512 cells in 164,803 um2 in 801 s on three cores.

## Cause

Not analysed beyond the paths above. The hold buffers on the clk_cfg input path point at the hold repair of the larger register block, and the slip path at the wider alignment logic on the word clock.

## Fix

Open. The eight-lane logic is kept out of the tree until its builds meet the flow's rows; the logic, the model's link and the flow carry one lane.
