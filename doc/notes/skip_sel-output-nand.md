# skip_sel output nand

## Concern

Since ck2s drives the first demux stage directly (`doc/notes/tree-first-stage-clock.md`), the output nand of skip_sel drives two demux12 clocks, the clk_buf input for the ck4 divider and the route to them. The first nand had 4 um pull-ups and two orders of 2 um series stacks. It was sized for about 35 fF, and no table covers a 2 um stack into that load.

## Load

The gates on ck2s draw 21 fF over a rising swing at slow and at typical (one-off transient of two demux12 and the clk_buf with the ck4 divider behind it, schematic). The route adds the 10 fF inside skip_sel and the 15 fF that rx_slice places on ck2s, so the lane loads the nand with about 50 fF and its own drains. `benches/skip.sp` did not carry the rx_slice wire on ck2, ck2b, ck2s and ck2s_n, so its ck2s was 40 ps earlier than in the lane. At typical the bench gave 313 ps from ck to ck2s, while the lane deck of the first typical run of `signoff sim signoff/robslip.toml lane` gave 355 ps and a ck2s rise of 112 ps. The bench now carries that wire, and with it the first nand gives 352 ps and a 111 ps rise at typical.

## Measurement

`benches/skip.sp` (schematic) now prints the 20-80% edges of ck2s in steady running. The rise of ck2s goes through one 4 um pull-up, so it is the slower edge, not the fall through the stacks.

| Run | Corner | ck2s rise / fall (ps) | ck2s_delay_ps | min_pulse_ns |
|---|---|---|---|---|
| first nand, bench as before | slow | 97.6 / 65.6 | 407.3 to 407.7 | 0.988 |
| first nand, rx_slice wire | typical | 111.4 / 62.7 | 351.6 to 351.9 | 0.979 |
| first nand, rx_slice wire | slow | 131.7 / 87.4 | 453.3 to 453.6 | 0.973 |
| first nand, rx_slice wire | fast | 94.8 / 47.9 | 277.6 to 277.9 | 0.985 |

At slow the nand takes 126 ps to rise and 100 ps to fall from pass_a at mid-swing with the rx_slice load on ck2s, and a 131 ps rise is close to the 145 ps that a 1.68/3.36 um inverter gives into 50 fF at ss (`tables/inverter_delay_ss.tsv`). The demux12 flops square the clock in their own inverters, so the slow edge costs delay in the first stage rather than function, and with it the hold of the tree's tightest capture.

## Fix

The nand now has 6 um pull-ups and 3 um stacks, and the clock gates ahead of it are 2.25 um instead of 1.5 um, so that pass_a and pass_b keep their edges under the larger nand. Upsizing the pull-ups alone made pass_a slower and the shortest phase at slow shorter (0.980 ns against 0.988 ns, bench as before). Upsizing the pull-ups and stacks without the clock gates made pass_a rise in 118 ps at slow.

| Corner | ck2s rise / fall (ps) | ck2s_delay_ps | min_pulse_ns | slip_ui |
|---|---|---|---|---|
| typical | 80.0 / 47.3 | 334.5 to 334.8 | 0.984 | 1.9994 to 2.0006 |
| slow | 95.5 / 64.7 | 431.7 to 432.0 | 0.978 | 1.9993 to 2.0007 |
| fast | 66.4 / 36.8 | 263.5 to 263.7 | 0.989 | 1.9994 to 2.0006 |

With the rx_slice wire, ck2s is 22 ps earlier at slow and 14 to 17 ps earlier at typical and fast than with the first nand, and its rise is 28 to 36 ps shorter. Against the bench as it was before the wire, ck2s is 19 to 24 ps later, with edges no slower than before at slow. The tree margins that follow from these times are measured by the blocks bench (`doc/timing.rst`). With the first nand the falling capture of the even stream kept 148 ps of hold at slow against the 150 ps required, and the earlier ck2s of the wider nand is what brings it above (`doc/notes/tree-first-stage-hold.md`). The shortest phase of ck2s is about 10 ps shorter than in the bench as before, most of it from the wire. The skip rows hold at every corner.

The synchroniser sampling points moved with the load on ck2, so the skp phases that sit on them were searched again (0.820 and 0.814 ns at fast, 0.888 and 0.886 at typical, 0.978 and 0.984 at slow, for a rising and a falling skp). In the lane at typical (the deck of the first lane run with code 82, run with KLU) the change moves eye_height_mv from 163.734 to 164.009, eye_width_ui from 0.9711 to 0.9737 and energy_pj_per_bit from 6.3307 to 6.3452, and the PRBS run stays free of errors.
