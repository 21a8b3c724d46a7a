# deskew_line: binary groups placed in runs

## Failure

The first deskew_line placed each code bit's units in a run of whole stages (bit 0 and bit 1 in the first loaded stage, bit 2 in the next, then 2, 4, 8 and 16 stages for bits 3 to 6). It failed in two ways at the slow corner (schematic).

The steps were not additive. A unit adds more delay when the stage after it is also loaded, because the slower edge it makes costs the next stage more. In deskew_codes at slow, every change that emptied the low stage and filled the next run (11 to 12, 87 to 88, 119 to 120) gave a step of 31 to 34 ps against 17 ps elsewhere.

The carry lost clock pulses. In deskew_carry at slow the shortest phase at out was 57 ps. An edge that is inside the line when the code moves from 63 to 64 has passed the low half of the line loaded under code 63 and then finds the high half loaded under code 64, so it is delayed as if the code were 127. The edge after it is not, and catches up. From 64 to 63 the edge in flight sees almost code 0 instead. Slowing the code lines inside the block made this worse (177 ps shortest phase with 1.7 ns skew between bits), because the line then passed through far codes for longer.

## Fix

Every bit is now spread evenly along the line. Each of the 32 loaded stages has two dly6 units and one dly5 unit. The fourth slot holds dly4 on one stage of every pair and dly3 to dly0 bit-reversed over the pairs. An edge caught by a code change then sees either the old or the new code at every point of the line, and a stage has nearly the same load under neighbouring codes. Each bit has as many units on odd stages as on even ones, because in a first spread placement dly4 sat only on odd stages and the step from 15 to 16 was -17 ps on rising edges and 47 ps on falling edges. The code lines are buffered inside the block and sized to their loads, so that all bits switch together.

## Open

With the spread placement the shortest phase in deskew_carry at slow is 442 ps, a loss of 58 ps against the 30 ps allowed, at the change from 64 to 63. deskew_codes at slow gives a largest step of 23.4 ps against the 20 ps aimed for. The residue is expected to come from units that are switched off while their stage is high, since their floating plate is driven below ground at the next falling edge and the off switch conducts, so for one edge they still load the stage.

A probe of the carry deck at slow confirms that the plates go below ground. At the change from 64 to 63 every dly6 plate on a stage that was high reached -0.66 to -0.77 V and its off switch conducted tens of microamperes, while most plates on low stages stayed above -0.16 V. This load is not what shortens the phase, however. Single edges followed through the line at slow show that the edges in flight at a change arrive early, by up to 50 ps against the steady delay of either code (2494 to 2523 ps, against 2543 ps at code 63 and 2563 ps at code 64), and a load held for one more edge could only make them late. Two fixes failed at slow. Shorting each off plate to its stage through a PMOS left the plates going below ground and cut the shortest phase in the same window from 459 ps to 404 ps. A latch for each stage and bit, open while its stage is low, made the edges in flight late by 30 to 60 ps instead, because a stage whose latch turns over just before its edge has old and new units partly on together. Its clock load also added about 580 ps to the delay at code 63 and upset the duty cycle (steady phase 395 ps in deskew_carry). A line of 16 stages with eight units each, built from the present stage inverter, stops passing the 1 GHz clock at code 127 at slow, so the line cannot be shortened that far with this stage.
