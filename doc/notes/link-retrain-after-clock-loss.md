# Retraining after a clock loss came up on the old training

On the logic of commit fcf25be (the eight-lane logic with the present input and its clock-lost flag), the link model's case clock_gap_6ns_after_up failed at typical and fast, on the one-lane and the eight-lane build alike (`robslip_link --params tests/cases/params_CORNER.txt --cases`, model with the logic). The case stops die A's forwarded clock for 6 ns at 35 us, after training and PRBS7, with the far dividers 4 edges behind after the restart. B went down 26 ns after the gap with its clock-lost flag, as it should. The host then set both dies to the training word and wrote B's train bit, and B was up again 0.08 us later, while dly was still sweeping down from 127, and all 20 words checked after up differed from the training word. The same case with a 10 ns gap passed.

## Cause

The word clock side changes its training epoch one word clock before its phase leaves up (rtl/robslip_logic.sv, `epoch <= train_level`, then `phase <= PHASE_DESKEW` on the next word clock). The status handshake to clk_cfg samples both together, and when it sampled in that word clock it carried the new epoch with the old phase. The sequencer in deskew then saw its own epoch with phase up and took up from the last training. The gap only set the phases: the handshake's sampling instant against the word clock moved with the restart, and gaps of 2 to 12 ns in steps of 2 ns (one-lane build, typical) failed at 4 and 6 ns and passed at 2, 8, 10 and 12 ns. A train write from up meets the same hazard, so a retrain by register could return at once on codes that no longer fit.

## Fix

The logic's commit 3cec701 leaves up in the same word clock as the epoch changes, so no status sample holds the new epoch with the old phase (`doc/notes/logic-epoch-phase-sample.md` gives the same cause from the training testbench). On that logic (merged here as commit 07052eb) the case passed at all three corners with both builds, B coming up again a full training after the train write, and every other case still passed.

| Logic | Gap | Typical | Slow | Fast |
|---|---|---|---|---|
| fcf25be | 6 ns after up | FAIL | pass | FAIL |
| fcf25be | 10 ns after up, 10 ns before up | pass | pass | pass |
| 3cec701 | every gap case | pass | pass | pass |
