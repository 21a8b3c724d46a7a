# code_latch: the code's bits reach the deskew line together

## Design

code_latch retimes the deskew code next to the deskew line. The logic changes dly at most one code per word clock, between 0.5 ns and 3.5 ns after word_clk rises. The latches in code_latch hold while word_clk is high and open while it is low, so the code moves on the logic's side only while they hold and every bit passes to the line at word_clk's fall. The block sits at the line's end, so its outputs run about 10 um to the line's code drivers.

| Port | Direction | Function |
|---|---|---|
| word_clk | in | the logic's word clock, 125 MHz |
| din0..din6 | in | the deskew code from the logic |
| dly0..dly6 | out | the deskew code at the line's code inputs |
| vdd, vss | supply | 1.8 V core supply |

Every bit has a pair of the project's transmission-gate latches (dlatch), one on the bit and one on its complement, all clocked from one three-stage local buffer on one wire. The pair's q outputs are joined by two small inverters, and so are the bit's output and the complement output behind them. Every output drives the same load, because each bit other than dly6 carries a dummy inverter with the gates that its own line input lacks against dly6's, and each complement output drives a copy of dly6's input.

A bench that holds the code static ties word_clk low through a resistor, which leaves the latches open.

## Failure

The routed logic's ports spread the seven code bits by 254 ps at slow and 104 ps at fast. At a carry (63 to 64, 64 to 63) every bit changes, and while they disagree the line shows far codes. In copies of the carry deck at slow the line lost about 0.6 ps of clock phase for each ps that bit 6 ran ahead of the others, and 156 ps with bit 6 200 ps ahead, so the routed spread costs about 150 ps of a 500 ps phase.

## Cause

A standard cell's output rises and falls at different delays, and the bits leave through different cells with different loads and wires. No placement brings seven ports within 10 ps.

## Fix

The code is retimed by code_latch, so the spread at the line is set by identical latches on one clock wire and not by the logic. The first version had one latch a bit, taken from its qb output through one inverter. It still spread a carry, because a falling bit and a rising bit leave the latch at different times. The latch's structure explains this, though no internal node was probed. The transmission gate's nmos passes a falling node as soon as ck rises, while its pmos passes a rising node only once the latch's own ckn has fallen. With p/n of 2.5/0.84 in the output inverter, the carry spread 25.3 ps at typical and 48.0 ps at slow (`signoff sim signoff/robslip.toml code_latch` at each corner, schematic). In copies of the bench cut to its first two word clocks (schematic), a stronger pmos moved the slow and fast corners apart, to 20 ps at slow with the rise late and 7 ps at fast with the rise early at 4.5/0.84, so the output's beta ratio could not meet 10 ps at both.

The pair of latches for each bit cures this, because at every edge one latch of the pair opens on a falling node and the other on a rising one, and the couplers pull the two outputs together. The output's p/n then only centres the remaining difference between the corners. It was set to 1.2/0.84, because 1.7/0.84 left the falls 18 ps late at slow in the same cut copies.

## Results

The code_latch bench (schematic) loads the outputs with deskew_line and steps the code across the carry in both directions for eight word clocks, with bit 6 300 ps ahead of the others and 300 ps behind them, late and early in the window. It prints the largest spread at the line's code inputs (`spread_ps`) and the smallest time from the latest input to word_clk's fall (`setup_margin_ps`).

| Corner | spread_ps | setup_margin_ps | word_clk fall to the first bit at the line | Run |
|---|---|---|---|---|
| typical | 1.92 | 488.6 | 474 to 475 ps | `signoff sim signoff/robslip.toml code_latch --corner typical` |
| slow | 5.02 | 488.6 | 602 to 604 ps | `signoff sim signoff/robslip.toml code_latch --corner slow --out build/code_latch/so_slow` |
| fast | 4.27 | 488.6 | 376 to 377 ps | `signoff sim signoff/robslip.toml code_latch --corner fast --out build/code_latch/so_fast` |

The code_spread row holds the spread to 10 ps at every corner. The setup margin is set by the bench's latest input, which crosses 3.5 ns after word_clk rises, at the end of the logic's window. The bench does not search for the latch's own setup time.

## In the slice

rx_slice places code_latch between its ports din0..din6 and the line, with word_clk as a port of its own. The lane, the blocks bench's receiver run and the clk_rx_idle deck hold the code static and tie word_clk low through 1 kohm, so the latches stay open. The bench does not search for the latch's own setup and hold times, and no mismatch samples were run.
