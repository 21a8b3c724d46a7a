# Lane alignment wrong in Icarus

The first version of the eight-lane alignment passed `make -C rtl train-test` in Verilator (eight lanes and LANES=1), but `make -C rtl train-test-icarus LANES=1` failed from offset 1 on: the lane never came up and align_time stopped at 255 (RTL only, Icarus Verilog 13.0).

## Cause

align.sv built its masks of boundary moves modulo 16 with sized casts such as `mask[4'(b - k + 16)]`. Icarus 13.0 does not truncate the cast inside an index, so any value of 16 or more writes outside the vector and the bit is lost. A small module with that function printed `below(0, 3) = 0001` in Icarus and `c001` in Verilator. With the masks wrong, no shared move fitted the rotation and alignment stayed in its rotation match. Verilator truncates as the standard requires, so its lint and its simulations showed nothing.

## Fix

align.sv now takes the remainder with `% 16` on an int or computes the index in a 4-bit variable, and uses no sized cast of a wider value as an index. `make -C rtl train-test-icarus LANES=1` then gave 29 cases and 0 failures, as Verilator does, and `make -C rtl lint` stayed clean for eight lanes and for LANES=1.
