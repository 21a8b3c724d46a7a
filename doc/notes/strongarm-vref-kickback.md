# StrongARM kickback on vref

## Design

The strongarm input pair (pfet_01v8, 12 um by 0.4 um each) is sized for offset, and its gate charge moves every clock edge. When clk rises, the tail and x nodes fall and pull both inputs down through the gate capacitance. When clk falls, they rise and push the inputs back up. The data input is held by the 25 ohm pad and recovers within a few picoseconds. The vref input is held by vref_div (3.75 kohm Thevenin with four 22 um MIM squares, about 3.9 pF), whose time constant of about 15 ns is much longer than the clock period. vref therefore settles to a square ripple around its mean, and at each decision instant it sits about half the peak-to-peak ripple below the mean.

## Result

The bench is `benches/blocks/slicer_check.sp` (schematic), with the vref impedance above and 31 settling bits ahead of the measured sequence. The vref error is read at the falling clk edge of the -2 mV bit.

| Corner | Kickback peak (mV) | vref error at decision (mV) | -2 mV decision |
|---|---|---|---|
| typical | 4.1 | -3.4 | wrong |
| slow | 3.7 | -3.2 | wrong |
| fast | 4.6 | -3.8 | wrong |

Every decision of 10 mV and above is right at all three corners, so wrong_decisions = 1 comes from the -2 mV bit alone. The error acts as a systematic threshold shift of about 3.5 mV, which counts against the 5 mV vref error budget in addition to the slicer offset.

## Fix

The shift is close to Q/(2C), where Q is the kick charge and C the vref decoupling, so a lower divider resistance does not help while the time constant stays longer than a cycle. Four times the decoupling (about 16 pF) would bring it under 1 mV. A smaller input pair reduces Q but raises the offset, which already stands at 18 mV of the 25 mV limit at 3 sigma. The lane places both slicers on vref, kicking on alternate clock edges, so the error must be confirmed there.
