# clk_rx duty cycle at the crossed corners

## Failure

At the locked corners `benches/blocks/clk_rx_check.sp` gives a duty-cycle error within 1.4% at every pad swing (schematic). At two crossed corners (`python3 benches/crossed.py`, schematic) it does not hold the 2% target.

| Corner | clk_rx_check, nominal / small / large swing (%) | clk_rx_duty at ckr (%) |
|---|---|---|
| ss, 1.71 V, -40 C, res/cap high | -9.02 / -8.21 / -10.27 | -7.77 |
| ff, 1.71 V, 105 C, res/cap low | +2.59 / +3.01 / +2.24 | +3.17 |
| slow (locked) | -0.97 / -0.64 / -1.35 | not run here |
| fast (locked) | +0.89 / +1.35 / +0.49 | not run here |

Single runs of clk_rx_check outside the crossings separate temperature from supply. At ss and -40 C the error is -2.83% at 1.89 V, and at tt, 1.8 V and -40 C it is already -2.75%, so the cold end fails even at typical process. At ff and 105 C it is +2.91% at 1.89 V, so the hot failure does not come from the low supply.

## Cause

At the cold end the tail current collapses. An operating point with the pad at its mean gives 87 uA in the tail at ss, 1.71 V and -40 C, against 165 uA at typical and 157 uA at slow. The 1 um bias diode carries 17 uA there (25 uA at typical), because the bias is set by vdd less the diode's vsg across a res_high_po, and the vsg grows at the cold end. The 10:1 tail mirror gives only 5.0 times its reference, against 6.6 at typical, because the pair's source sits at 1.28 V and leaves 0.43 V across the tail device at l 0.15 while the diode has 1.14 V. With half the current the comparator nodes slew more slowly, and the two edges are not slowed alike. At 1.89 V the tail has 132 uA and the error falls to -2.8%. The cause of the hot-end error at ff has not been analysed.

## Fix

The redesign for mismatch (doc/notes/clk_rx-duty-cycle.md) replaced the pair, its loads and the comparators. Its bias diode and tail run at l 0.5 with the tail 20 fingers of the diode, which gives 18.7 to 19.0 times the reference over the locked corners and 18.3 times (280 uA in the tail) at ss, 1.71 V and -40 C in an operating point with the pad and ref at vddq/4, and the coupling removes the pair's DC balance from the crossing, so the duty cycle no longer follows the tail current. `python3 benches/crossed.py --only ss_cold ff_hot_low ff_passives_high ss_passives_low --deck clk_rx_duty clk_rx_check` (schematic, commit 22cb515, with the six-leg termination) gives:

| Corner | clk_rx_check, nominal / small / large swing (%) | clk_rx_duty at ckr (%) | clk_rx_duty at ck (%) |
|---|---|---|---|
| ss, 1.71 V, -40 C, res/cap high | +1.35 / +2.20 / +0.68 | +1.80 | -0.70 |
| ff, 1.71 V, 105 C, res/cap low | -0.12 / +0.04 / -0.22 | -0.42 | -0.69 |
| ff, 1.89 V, -40 C, res/cap high | -0.94 / -0.41 / -1.33 | -0.08 | -0.43 |
| ss, 1.71 V, 105 C, res/cap low | -0.05 / +0.20 / -0.27 | -0.11 | -1.71 |

Every figure is within the 2% target except the pad swing 20% below nominal at ss and -40 C, which is 0.2% over. At its nominal swing that crossing is within 2% at clk_rx's output and -0.7% at ck. In runs with the earlier five-unit termination (same command, --only ss_cold ff_hot_low typical --deck clk_rx_duty), narrowing the output driver's PMOS from 4.5 um to 4 um and 3.5 um brought the nominal figure at ss and -40 C to 1.30% and 0.77%, but moved ck at typical to -1.6% and -2.2%, so 4.5 um was kept.
