# Blocks bench stopped on a lane that can't train

## Failure

In `bash .ci/run` on commit 98093cc the planted fault vref_wrong_tap (the reference divider strung from the wrong end) was not caught: signoff reported that no item of align_word_clocks went from pass to fail, because the blocks bench exited with an error at every corner and so printed no figure at all. The model's lane case, which the timing-margin step runs to find the trained code, stopped with "no threshold crossing in the window", since with vref a unit low the model's eye never opens.

## Cause

The timing-margin step came after align_offsets in the same bench, and any failure in it failed the whole bench, taking the alignment figures with it.

## Fix

The blocks bench takes the margin only when the model aligns from all 16 offsets, and otherwise says that the lane is not trained and no margin is measured. A lane that trains runs the margin step as before, and a failure there still fails the bench. The faults stage alone (`signoff run signoff/robslip.toml --only faults` on a clean clone of commit 7242266) was run after the change; the whole CI run was not repeated.
