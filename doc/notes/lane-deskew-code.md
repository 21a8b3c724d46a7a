# Deskew code placed from a straight-line fit

The lane bench first placed the sampling clock at mid-UI from two transistor runs of the clock path, at codes 0 and 127, and took the delay per code as the range divided by 127. The lane at slow (`signoff sim signoff/robslip.toml lane --corner slow`, schematic) was error-free, but the clock edges sat 0.27 UI before the centre of the lane's own eye.

## Cause

The deskew line's step grows with the code, from about 13 ps at low codes to 21 ps at high codes at slow (`benches/blocks/deskew_codes.sp`). A straight line through the end points put code 51 where about 40 ps more delay was needed, which is 0.27 UI short.

## Fix

The bench now reads the delay of every code from the same corner's deskew_codes run and picks the code whose added delay is closest to the one needed, nearest the middle of the range. It also prints `sample_offset_ui`, the distance of the clock edges from the eye centre. The clean run of commit 3603c50 gave -0.020, -0.014 and +0.005 UI at typical, slow and fast.

## Simulation cost

The first lane deck asked for a 2 ps output step. ngspice then caps its internal step at that value, and the first 10 ns of the lane at typical took 187 CPU seconds. With a 20 ps output step the time step is set by the truncation error, and the same 10 ns took 68 CPU seconds. The two runs were not compared wave for wave. The whole lane now costs about 2 CPU seconds per simulated bit.
