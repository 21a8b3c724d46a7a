# Flow: dly's bits leave apart

## Failure

The deskew code dly leaves the logic on seven ports that all change on the same word_clk edge. A step across a carry (63 to 64, 64 to 63) changes every bit, and while they disagree the deskew line sees a far code. The flow bench prints the spread of the seven bits at the ports (`dly_spread_slow_ps`, `dly_spread_fast_ps`): the latest less the earliest arrival, rising and falling, taken within the late and within the early analysis so that the 5% derate does not count as skew.

In the first routed run (`make -C $FLOW_HOME ... route` with the stock cell set) dly left from set flops (dfstp, reset value 127), and their output rose 1.25 to 1.34 ns after the clock at slow against about 0.8 ns for a fall. The bits then arrived 588 ps apart at slow.

## Limit

Copies of `benches/blocks/deskew_carry.sp` were run at slow with signoff's model header and the netlists that `signoff sim signoff/robslip.toml blocks --corner slow` writes (schematic), with bit 6 moved against the other six bits. The line loses this much of a 500 ps clock phase:

| Bit 6 against the others | Loss |
|---|---|
| together | 57.9 ps |
| 10 ps late, early | 52.3 ps, 64.0 ps |
| 20 ps late, early | 50.6 ps, 70.0 ps |
| 30 ps late, early | 52.1 ps, 76.2 ps |
| 50 ps late, early | 55.5 ps, 89.3 ps |
| 100 ps late, early | 71.7 ps, 122.3 ps |
| 200 ps late, early | 125.2 ps, 156.3 ps |
| 400 ps late, early | 187.6 ps, 206.5 ps |

Bit 6 ahead costs about 0.6 ps for each ps of skew, so the flow_dly_spread row holds the spread at slow to 10 ps, where the loss grows by 6 ps.

## Fix

The flow now maps every set flop to a reset flop between inverters (DONT_USE_CELLS in `flow/config.mk`). In `make flow` the spread is then 254 ps at slow and 103.5 ps at fast. The rest comes from the rising and falling delays of the flop, its inverter and the port buffer (150 to 230 ps at slow) and from the bits' own loads and wires, and no placement of standard cells brings seven ports within 10 ps.

The code is therefore retimed next to the line by code_latch in rx_slice (doc/notes/code_latch-carry-spread.md), which passes all seven bits at word_clk's fall. The flow holds dly and skp inside their output window (0.5 ns to 3.5 ns after word_clk at its buffer), so every bit has settled while the latches hold. The 10 ps now applies at the line's inputs (row code_spread, code_latch bench), and the flow_dly_spread row holds the spread at the ports to the 300 ps that the code_latch bench puts between its inputs.
