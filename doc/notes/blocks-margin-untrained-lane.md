# Blocks bench stopped on a lane that can't train

## Failure

In `bash .ci/run` on commit 98093cc the planted fault vref_wrong_tap (the reference divider strung from the wrong end) was not caught: signoff reported that no item of align_word_clocks went from pass to fail, because the blocks bench exited with an error at every corner and so printed no figure at all. The model's lane case, which the timing-margin step runs to find the trained code, stopped with "no threshold crossing in the window", since with vref a unit low the model's eye never opens.

## Cause

The timing-margin step came after align_offsets in the same bench, and any failure in it failed the whole bench, taking the alignment figures with it.

## Fix

The blocks bench takes the margin only when the model aligns from all 16 offsets, and otherwise says that the lane is not trained and no margin is measured. A lane that trains runs the margin step as before, and a failure there still fails the bench. After the change, `signoff run signoff/robslip.toml --only faults` on a clean clone of commit 7242266 ran the patched copy: the blocks bench ran through at every corner and gave align_word_clocks = 7500 word clocks at typical, slow and fast against the 64 of the row, where the run of 98093cc gave 17 on the unpatched tree. The faults check's own clean baseline, which reruns the whole spec stage two jobs at a time, was stopped unfinished, so that check has no verdict on the final commit, and the whole CI run was not repeated.
