# Deskew runs merged across a one-code gap

On slow and typical parameter files from development runs of `benches/params.py` (schematic, with a code table of exactly 15 ps a code), `robslip_link --cases` trained every offset, but every lane whose sender used an odd word framing ran PRBS7 with bit errors: 168 in 4,304 bits at slow and 321 in 4,304 at typical (model with the logic). A typical file from the blocks bench with the measured code table trained all 38 cases error-free, and so did the fast development file.

## Cause

The model eye of the slow file is 0.97 UI wide, so a single code (41) separates the passing runs 9 to 40 and 42 to 74. At code 41 the samples sit on the crossings. With the training word sent at an odd framing, every decision there still falls on the right side (a run of the link model with B's dly held at 41 by the override register gave a rotation of the training word on every word), while at even framings the same code fails. The training word has runs of one to four bits only, and its crossings spread less than those of PRBS7. Code 41 therefore passes the training-word check, deskew sees one run from 9 to 74 and settles at its centre, code 41, on the crossings. PRBS7 has longer runs and fails there.

The model has no noise or jitter, so a sample on a crossing is decided by the pattern alone. In silicon such a code would pass or fail from sweep to sweep, and whenever it passed on both sweeps the lane would settle on the crossings in the same way. The same can happen at any corner where the eye leaves a gap of one or two codes between runs.

## Fix

A run is now a range of consecutive passing codes that see the same rotation of the training word (rtl/deskew.sv), and the model forms its expected runs the same way (model/model_eye.cpp). Codes one UI apart sample neighbouring bits, so the rotation changes by one between runs, and the code on the crossings joins one run or the other instead of merging them. With the same development files, `robslip_link --cases` then gave 38 cases and 0 failures at typical, slow and fast (model with the logic). The change also covers an eye so open that no code fails between runs.
