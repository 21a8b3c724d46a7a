# vref error where process and passives cross

## Failure

vref_div must sit within 5 mV of the received mid-swing at every corner with both dies' rails equal, and the driver must stay within 10% of the termination. With a termination of five res_high_po units, `benches/blocks/vref_check.sp` and `benches/blocks/tx_driver_check.sp` met both at the locked corners and at ss cold and ff hot, but not where the transistors and the passives move apart (`python3 benches/crossed.py`, schematic). At ss with low passives vref was 6.59 mV above mid-swing and the driver 10.4% above the termination. At ff with high passives vref was 5.07 mV below.

## Cause

vref is vddq/4, and the received high level is vddq times rterm / (rterm + rout + 0.6 ohm of package), so vref sits on mid-swing only while the driver's pull-up tracks the termination. Each driver leg is an NMOS in series with one res_high_po unit, and the NMOS holds about a sixth of the leg. The termination was res_high_po alone. At the locked corners the NMOS and the poly move the same way and the error stays below 3 mV. At ss with low passives the NMOS is about 47% above typical while the poly is 11% below, so the driver rose above the termination and the high level dropped. The ff case with high passives is the mirror image.

## Fix

rx_term is now built from six legs like those of the driver, each one res_high_po unit (w 6, l 3.34) over an always-on NMOS (nfet_01v8, w 15.25, gate at vdd). Both ends then carry the same mix of poly and transistor, so a crossing moves them together. The termination NMOS sits at vgs = vdd with its source at ground, as the driver's pull-down does, while the pull-up NMOS has its source near 0.46 V and so runs at a lower vgs with body effect. A DC sweep of single devices at each corner (a scratch deck, schematic) shows that the two NMOS still move alike within a few percent. The pull-up is 1.47 and 0.65 times its typical resistance at ss and ff and the vgs = vdd device 1.39 and 0.65. The largest difference is at ss cold, 1.09 against 0.94. The width sets the termination at the pull-up plus the package's DC resistance at typical. At 14.5 um the errors ran from -2.13 mV (fast) to +1.08 mV (ss cold), and 15.25 um centres that spread.

rx_term gains a vdd port (`pad vdd vss`), and every instance (rx_slice, the block decks, the rails deck and the model's parameter decks) ties it to the receiving die's vdd. The NMOS gates never switch, so they add no energy (tx_driver_check at typical gives 3.52 mW per driver before and after).

A smaller NMOS share in the driver legs was not taken. A DC estimate from the same sweep, not a simulation of a redesigned driver, gives +5.4% and +3.9 mV at ss with low passives for legs of twice the width, which leaves about 1 mV of margin. Twice the gate width would about double the 2.40 mW that each driver draws from vdd at typical, roughly 1.8 pJ/bit more for the lane against 5.93 pJ/bit today.

## Results

Figures are from `python3 benches/crossed.py --deck tx_driver_check vref_check` at the crossings and the three locked corners (named with `--only`), and `--deck rails` at the rails crossings, schematic. The driver column is `100 (rout_ohm / rterm_ohm - 1)`, with rout the pull-up at the high level.

| Corner | vref_error_mv, five poly units | vref_error_mv, six legs | driver against termination (%), five poly units | driver against termination (%), six legs |
|---|---|---|---|---|
| typical (locked) | +0.52 | +0.19 | -0.4 | -0.9 |
| slow (locked) | +2.86 | +0.54 | +3.9 | -0.1 |
| fast (locked) | -2.99 | -1.36 | -5.9 | -3.5 |
| ss_cold (ss, 1.71 V, -40 C, res/cap high) | +0.26 | +1.55 | -0.6 | +1.5 |
| ff_hot_low (ff, 1.71 V, 105 C, res/cap low) | +4.45 | +1.20 | +6.4 | +0.8 |
| ff_passives_high (ff, 1.89 V, -40 C, res/cap high) | -5.07 | -1.02 | -8.5 | -2.7 |
| ss_passives_low (ss, 1.71 V, 105 C, res/cap low) | +6.59 | +0.44 | +10.4 | -0.5 |

With equal rails the rails deck (tx_slice, package, rx_term and vref_div) gives the same threshold error as vref_check at typical, slow and fast (+0.19, +0.54 and -1.36 mV). With the rails apart the worst case is now -13.86 mV at fast with the sending die at 0.525 V (-15.49 mV before), inside the 17.5 mV budget.

The termination now follows the driver rather than a fixed 50 ohm, so the received swing moves with it. A scratch transient of 254 PRBS7 bits through tx_slice, the package and rx_term (data pad only, no slicers, run outside the repository, schematic) gives the eye heights below. Where the eye shrinks, at fast and ff with high passives, it loses what had been the offset of vref, so half the eye less the vref error is unchanged there within 0.1 mV (92.7 mV at fast, 101.2 mV at ff_passives_high). At ss cold that margin falls from 92.5 to 89.9 mV. The smallest eye over these corners grows from 166 to 175 mV.

| Corner | eye height (mV), five poly units | eye height (mV), six legs |
|---|---|---|
| typical | 189.7 | 190.4 |
| slow | 184.8 | 189.4 |
| fast | 191.4 | 188.1 |
| ss_cold | 185.5 | 182.9 |
| ff_hot_low | 169.0 | 175.5 |
| ff_passives_high | 212.7 | 204.5 |
| ss_passives_low | 166.0 | 178.1 |

The blocks bench at typical (`signoff sim signoff/robslip.toml blocks --corner typical`, schematic, run with the five-unit and the six-leg rx_term) moves vref_error_mv from 0.52 to 0.19 mV, midswing_mv from 124.48 to 124.81 mV and pulse_peak_mv from 218.2 to 218.7 mV. The duty-cycle error goes from 0.637% to 0.649%, the clock path delay falls by 2.6 ps and the smallest tree margin (first-stage hold) from 273.6 to 269.7 ps. The model's eye from those parameters (`robslip_link --case lane`) is 168.1 mV and 0.976 UI before and 168.6 mV and 0.975 UI after. Later runs of the lane at typical, slow and fast (`signoff sim signoff/robslip.toml lane --corner CORNER`, schematic, with the six-leg rx_term, the coupled clk_rx and the receiver's run-in of four clock periods, before the last change to the tree measurement) gave 0 PRBS7 errors in 280 bits at each corner, eye heights of 166.6, 170.3 and 157.5 mV at the slicer input, and vref errors of 0.19, 0.54 and -1.36 mV in their blocks runs.

The pull-down leg against the termination, which sets the match at the low level, was not measured.
