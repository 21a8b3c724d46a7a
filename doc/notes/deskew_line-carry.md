# deskew_line: binary groups placed in runs

## Failure

The first deskew_line placed each code bit's units in a run of whole stages (bit 0 and bit 1 in the first loaded stage, bit 2 in the next, then 2, 4, 8 and 16 stages for bits 3 to 6). It failed in two ways at the slow corner (schematic).

The steps were not additive. A unit adds more delay when the stage after it is also loaded, because the slower edge it makes costs the next stage more. In deskew_codes at slow, every change that emptied the low stage and filled the next run (11 to 12, 87 to 88, 119 to 120) gave a step of 31 to 34 ps against 17 ps elsewhere.

The carry lost clock pulses. In deskew_carry at slow the shortest phase at out was 57 ps. An edge that is inside the line when the code moves from 63 to 64 has passed the low half of the line loaded under code 63 and then finds the high half loaded under code 64, so it is delayed as if the code were 127. The edge after it is not, and catches up. From 64 to 63 the edge in flight sees almost code 0 instead. Slowing the code lines inside the block made this worse (177 ps shortest phase with 1.7 ns skew between bits), because the line then passed through far codes for longer.

## Fix

Every bit is now spread evenly along the line. Each of the 32 loaded stages has two dly6 units and one dly5 unit. The fourth slot holds dly4 on one stage of every pair and dly3 to dly0 bit-reversed over the pairs. An edge caught by a code change then sees either the old or the new code at every point of the line, and a stage has nearly the same load under neighbouring codes. Each bit has as many units on odd stages as on even ones, because in a first spread placement dly4 sat only on odd stages and the step from 15 to 16 was -17 ps on rising edges and 47 ps on falling edges. The code lines are buffered inside the block and sized to their loads, so that all bits switch together.

## Open

With the spread placement the shortest phase in deskew_carry at slow is 442 ps, a loss of 58 ps against the 30 ps allowed, at the change from 64 to 63. deskew_codes at slow gives a largest step of 23.4 ps against the 20 ps aimed for. The residue is expected to come from units that are switched off while their stage is high, since their floating plate is driven below ground at the next falling edge and the off switch conducts, so for one edge they still load the stage.
