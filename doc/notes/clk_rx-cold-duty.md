# clk_rx duty cycle at ss and -40 C through signoff

## Failure

`signoff sim signoff/robslip.toml clk_rx_duty --corner slow --at temp=-40` (ss, 1.71 V, 0.475 V, -40 C, res and cap high, schematic) gives duty_error_pct = 2.11 at ckr against the 2% of the row clk_rx_duty. At ck the error is -1.70%. The CI run of commit c0fedb1 (`bash .ci/run`) gives 0.32%, 0.80% and 0.48% at the typical, slow and fast corners, and ff at 105 C with both supplies low gives 0.61%.

With `--samples 10`, in a clean clone of commit c0fedb1, the row clk_rx_duty_mismatch gives -0.22% to 4.30% (mean and 3 sigma) against 2%. The ten samples lie from 0.95% to 2.90%, and five exceed 2%. At ff, 105 C and both supplies low the same row gives -0.51% to 1.59%.

`doc/notes/clk_rx-crossed-corners.md` records +1.80% at the same crossing from `benches/crossed.py`, which wrote its own model header, on commit 22cb515. The deck has since moved to KLU, and the header is now signoff's.

## Cause

Not analysed. Which of the header, the solver or the design changes since commit 22cb515 moves the figure by 0.3% was not separated.

## Fix

Open.
