# clk_rx duty cycle and offset

## Design

clk_rx compares the clock pad with its own mean (ref, taken through 5.3 kohm of res_high_po and a 14 um MIM square) in a PMOS pair of 16/0.15 um per side, in its own n-well tied to the tail. The pair drives 3.0 kohm res_high_po loads. Each load is coupled through 130 fF of MIM into an inverter that biases itself at its own trip point through 48 kohm. The two phases then pass one 3/6 um inverter each, meet in a weak cross-coupled pair, and p1 drives ck_out. Since the fix for the cold end (doc/notes/clk_rx-cold-start.md) ref's capacitor is a 10 um MIM square, and the self-biased inverters use lvt devices with 94 kohm of feedback. The results below are from the design before that change.

The coupling capacitors remove the DC level at oa and ob, and each self-biased inverter slices its input at the mean of that input. The offset of the pair, the mismatch of the loads and the threshold mismatch of every inverter therefore do not reach the output. Two mismatch terms remain. The mean of each self-biased output follows its input, so its duty cycle moves by about its threshold error over vdd, and the two phases do this with opposite signs, which the cross-coupled pair averages. The drive mismatch of the phase inverters and of the output driver also moves the edges.

The bench is `benches/clk_rx_duty.sp`. It sends the bench clock through a tx_driver at its default code, the package pair and an rx_term to clk_rx, loaded by the deskew line at code 64 and clk_buf with both slicers, the retiming latch and div2. The coupling and the threshold settle within 20 ns of start-up, and eight periods from 25 ns are read. The duty-cycle error is the high fraction of ck_out at vdd/2, less 50%, in percent.

## Results

Schematic, `signoff sim signoff/robslip.toml clk_rx_duty --corner CORNER --samples 10` on commit 22cb515 (the coupled clk_rx with the six-leg rx_term), which runs the nominal deck and 10 mismatch samples at the corner. The rows clk_rx_duty and clk_rx_duty_mismatch hold these figures within 2%.

| Corner | Nominal (%) | Mean (%) | Sigma (%) | Mean - 3 sigma (%) | Mean + 3 sigma (%) | At ck, nominal and sigma (%) | Delay pad to ck_out (ps) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| typical | -0.12 | -0.17 | 0.20 | -0.76 | 0.42 | -1.18, 0.97 | 227 | 1.40 |
| slow | 0.13 | 0.09 | 0.26 | -0.68 | 0.85 | -1.56, 1.51 | 297 | 1.20 |
| fast | 0.04 | 0.00 | 0.16 | -0.49 | 0.48 | -0.21, 0.64 | 165 | 1.74 |

The tail mirror gives 18.8 times its reference at typical (19.0 at slow, 18.7 at fast, in an operating point with the pad and ref at vddq/4) for a ratio of 20, because the tail sits about 0.6 V lower in drain voltage than the diode. Against the first cut, clk_rx takes about 0.5 mW more, 0.27 pJ/bit in the lane's energy at typical.

## First cut under mismatch

The first cut used a 40/0.36 um pair with lvt diode loads of 6/0.25 um, two current comparators mirrored from those loads, and the same cross-coupled back end. Its nominal duty-cycle error was within 1.4% at every corner, but over 10 samples at typical a copy of `benches/clk_rx_duty.sp` with the deskew line's input inverter as its only load gave a sigma of 4.9%. Runs with the mismatch of all but one group of devices removed (each other device given a very large mismatch area) split this as follows. These runs used the source of `benches/blocks/clk_rx_check.sp` (70 ps edges through 25 ohm) with its loads.

| Devices with mismatch | Sigma (%) |
|---|---|
| lvt diode loads | 5.3 |
| current comparators | 2.3 |
| input pair | 0.57 |
| inverters and output driver | 0.56 |
| bias and low-pass | 0.10 |

Two effects combined. The comparator outputs slewed for most of each half period, since the pair never switched fully with a 100 mV pad swing and the net current into those nodes stayed small. The crossing time of such a ramp moves with the ratio of its charging currents, and the 1.5 um2 lvt loads and their mirrors at gm/ID near 10 gave current ratios about 6% apart at 1 sigma (A_VT of 5.46 mV um in the kit). The same slow stages turned input offset into time at 3.2 ps/mV per edge (5 mV placed in series with the ref gate moved the duty cycle by 3.2% in the copy of the bench), while the pad slope of 2.4 mV/ps alone would give 0.42 ps/mV.

## Designs that failed

All were run in the copy of the bench with the inverter load, 10 samples at typical.

| Change | Sigma at typical (%) | Why it failed |
|---|---|---|
| Regular-vt loads and mirrors, 8/0.4 and 12/0.3 um | 6.7 | slower nodes, longer slews, delay 612 ps |
| Resistor-loaded first stage into the same comparators | no mismatch run | comparator outputs still ramped through the whole half period (nominal runs) |
| Folded cascode into two NMOS 5T comparators | 1.5 | front end 0.96, comparators 0.70, back end 0.49, limited by slews of 100 ps and more |
| Coupling with a shared replica bias in place of self-bias | 2.9 | each inverter's threshold error against the replica appears directly |
| Self-bias with the two coupled inputs tied by 6 kohm | 1.27 | the tie brings the threshold mismatch back |

A self-biased version with a large 64/0.36 um pair had a sigma of 0.25%, but its nominal error was about -3% at typical and -4% at slow. The tail of a large pair has to be charged by the tail current when the pad rises, and is pulled down by the pad-side device when the pad falls, so the two edges reach oa and ob differently. Going to the 16/0.15 um pair removed most of this error, and the coupling still removes the mismatch of the pair, its loads and its bias (0.03% sigma with only those devices mismatched).

## Notes

With the pad static the pair is balanced and each self-biased inverter rests at its trip point, so ck_out is not defined while the clock is absent, and the coupling recentres on a still pad within about 0.5 ns, so the first edges after the clock starts can be runts. The first cut had the first property too, since its threshold also follows the pad. On the die the logic takes the dividers at whatever phase they start in, and the clock-present detector runs on clk_cfg. The benches start clk_rx as it runs (doc/notes/clk_rx-coupling-start.md).

The same runs print the duty-cycle error at ck, after the deskew line at code 64 and clk_buf. There the nominal error is up to 1.7% lower than at ck_out (-1.18% at typical), because the first cut's output driver skewed its edges by about 15 ps to offset the line and the buffer, while this one is centred on its own output. Under mismatch the line and the buffer add a sigma of 0.6% to 1.5% at ck over the corners, which is not clk_rx's and which the model does not yet carry. The model takes the nominal rise and fall delays of the whole clock path from the blocks bench at each corner.

In these runs the kit's threshold draws for the two devices of the first cut's pair were correlated from sample to sample, so their difference had a sigma of about 1.2 mV against 2.2 mV from A_VT = 5.86 mV um. The design above does not rely on this, because the pair's offset does not reach the output.
