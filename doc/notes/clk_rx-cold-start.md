# clk_rx start-up at ss and -40 C

## Failure

`signoff sim signoff/robslip.toml clk_rx_idle --corner slow --at temp=-40` (ss, 1.71 V, 0.475 V, -40 C, res and cap high, schematic) gives start_periods = 10.0 against the 6 periods of the row clk_rx_start. The locked corners give 2.73 (typical), 3.80 (slow) and 2.66 (fast) in the CI run of commit c0fedb1 (`bash .ci/run`). The idle figures hold at this crossing: no ck_out edge in either idle window, with 43.0 mV peak to peak at the pad.

The first forwarded clock edge reaches the pad at 45.36 ns. ckr (ck_out of clk_rx) first rises at 52.28 ns, 6.9 periods later. Its first three high times are 0.625, 0.705 and 0.639 ns, outside the 0.4 to 0.6 ns that the bench takes as running, so the first whole period starts at the third rise, at 55.36 ns. From there every period lies within 0.945 to 1.105 ns and every high time within 0.47 to 0.56 ns.

## Cause

Not analysed. The delay to the first ck_out rise, not the settling after it, takes most of the time, which points at the squelch and its clock gate rather than at the coupled inverters.

## Fix

Open.
