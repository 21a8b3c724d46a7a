# Deskew code table in two runs

The blocks bench measured the deskew line's 128 codes in one 780 ns transient, which held the bench's longest chain (about 265 CPU s at typical alone, 410 s under the load of a whole CI run) and, in the faults stage, the whole of vref_wrong_tap. The deck now takes the first code and the number of codes as parameters, and the bench runs two parts side by side.

## Failure

Split plainly into codes 0 to 63 and 64 to 127, the upper half gave rising delays up to 1.76 ps shorter than the full run at code 64, falling to 0.6 ps by code 80 and to zero at code 99 (typical, schematic, both decks run with ngspice alone on the header of a typical blocks run). The falling delays moved by up to 0.33 ps.

## Cause

The delay at a code depends on the codes before it. A load that a code bit switches out keeps the charge it had when it was switched out, and only the next time that bit switches it in is it brought back to the line's level. In the full run every bit has been switched in and out before code 64, while a run that starts at code 64 starts every switched-out load from the operating point. The effect fades as each bit is switched in (bit 5 at code 96).

## Fix

The upper part starts four codes early, at code 60, where bits 2 to 5 are switched in and leave their loads as the full run does, and its first four codes are discarded. Against the full run, codes 64 to 127 then agree within 0.1 ps (the deck prints the delays to 0.1 ps at these values), and the largest step is 15.56 ps against 15.6 ps. The two runs took 93 s of wall time side by side against 263 s for the full run on the same machine.

The history effect itself is a property of the line, up to about 1.8 ps at typical against a mean step of 11.8 ps, and the model does not carry it.
