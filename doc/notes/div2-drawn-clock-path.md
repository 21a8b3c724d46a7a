# div2 clock path on the drawn cell

## Failure

With div2 and skip_sel extracted, ck2s rose 752 ps after ck at slow, 582 ps at typical and 458 ps at fast (`signoff sim signoff/clock.toml skip`, extracted), against 432, 334 and 263 ps on the schematic. The first demux stage captures the 1 Gb/s streams on ck2s with 153 ps of hold at slow on the schematic (doc/timing.rst), so 320 ps more delay would have put the ck2s edge inside the window where both streams change.

## Cause

Every stage of the path slowed by 1.5 to 2.5 times. div2 made its own clock phases ckn and ckp from ck with two 1/2 um inverters, and each phase ran to the four tgs across the cell, 14 fF of drawn wire against the 1.5 fF estimated. Those two inverters took 186 ps at typical where the schematic took 85 ps. The slave nodes s and sb carry 11 to 16 fF of wire, the outputs drive 5 fF more on ck2 inside skip_sel, and pass_a and ck2s carry 9 to 10 fF.

## Fix

div2 now takes ck and ckb from clk_buf (ports ck ckb q qb vdd vss), which clk_buf already drives for the slicers with matched edges. The ck4 divider takes both outputs of the clk_buf on ck2s. The slave tgs are 2.52 um, the mo and mob drivers 2.52/5.04 um and the output inverters 4/4 um. The tgs load ck and ckb equally (6.7 um of gate each). The tgs' pmos and the output inverters were resized later for the crossing at ss, 1.71 V and -40 C, and ck and ckb now carry 11.8 um of gate each (`doc/notes/div2-cold-crossing-skew.md`).

| Corner | ck2s_delay_ps, schematic before | first drawing | ck and ckb from clk_buf | and resized |
|---|---|---|---|---|
| typical | 334 | 582 | 399 | 306 |
| slow | 432 | 752 | 524 | 406 |
| fast | 263 | 458 | | 241 |

Figures from `benches/skip.sp` (schematic column: `signoff sim signoff/robslip.toml skip` before drawing; the others: `signoff sim signoff/clock.toml skip`, extracted). The last column carries the 10 fF of ck2s route that moved from skip_sel's estimate to rx_slice and the bench. With the resized block the blocks bench gave 167 ps of hold at slow for the first stage (`signoff sim signoff/robslip.toml blocks --corner slow`, div2 and skip_sel extracted), against 153 ps before.
