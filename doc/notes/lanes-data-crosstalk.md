# Eight-lane model without a data-to-data crosstalk response

## Failure

The eight-lane estimate of the link model (`robslip_lanes`) needs the crosstalk of each data lane onto its neighbours, and the parameter file has no such response. Its only crosstalk is `crosstalk_v`, one clock period of the slicer input with the data held at 0 while the forwarded clock runs, which is the clock line's crosstalk onto the data line of the coupled pair.

## Cause

The blocks bench's channel runs drive the data line with a held 0 or a single 1 and keep the clock line toggling, so the data line is only ever the victim. No run holds a data line still while its neighbour sends a single bit.

## Workaround in the model

A data neighbour is given the clock line's response split into the response to one edge, half the difference of `crosstalk_v` over its two half periods, applied at each of the neighbour's transitions with the transition's sign and a scale of 1. The data and clock lines use the same tx_driver cell, rx_term and coupled pair, which is the reason for the scale. The part of `crosstalk_v` that is equal in both half periods is left out. Tails longer than a UI are folded into that one UI. With `robslip_lanes --params tests/cases/params_CORNER.txt` at seed 1 and the codes of the lane case (51, 38, 60), the model gave an edge response of 1.73, 1.76 and 1.35 mV peak at typical, slow and fast, with 0.26, 0.27 and 0.28 mV left out. Besides the skew spread, the neighbours' crosstalk moved the eight-lane margin at 1e-12 by -0.010, +0.001 and -0.004 UI.

## Open

The measurement is missing. A channel run with the clock line driven by a single 1 (or a step) from a held 0, and the data line held at 0, gives the single-bit response of one line onto the other at the slicer input, with the same step and length as `pulse_v`. Once the parameter file holds it, the model can take it in place of the split clock response.
