# code_latch spread at ss and -40 C

## Failure

`signoff sim signoff/robslip.toml code_latch --corner slow --at temp=-40` (ss, 1.71 V, -40 C, res and cap high, schematic) gives spread_ps = 11.29 against the 10 ps of the row code_spread, with a setup margin of 488.65 ps. The CI run of commit c0fedb1 (`bash .ci/run`) gives 1.92 ps (typical), 5.02 ps (slow) and 4.27 ps (fast) at the locked corners. At ff, 1.71 V and 105 C the bench gives the figure listed in `doc/corners.rst`.

## Cause

Not analysed. `doc/notes/code_latch-carry-spread.md` describes how the latch pairs and the output's p/n set the rise against the fall. The slow corner already has the largest spread of the locked corners, and the cold end widens it.

## Fix

Open.
