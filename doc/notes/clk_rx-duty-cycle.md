# clk_rx duty cycle and offset

## Input pair capacitance

The first clk_rx had a pfet_01v8 input pair with its bulk at vdd. With the bulk at vdd, any length above 0.15 um needs more than 1.2 V of source-gate voltage at a gate near 120 mV, so the pair had to be 96 um at 0.15 um to reach 14.4 um2. Its junction and overlap capacitance made the tail node slow. When the pad rises the tail is charged by the tail current alone, but when the pad falls the pad-side device pulls it down hard. Every later stage switched 40 to 50 ps later after a rising pad edge than after a falling one, and `clk_rx_check` at typical (schematic) gave a duty-cycle error of -4.5%.

The pair is now 40 um at 0.36 um in its own n-well tied to the tail. It has the same gate area with less than half the drain and source capacitance, and it runs in moderate inversion. Two comparators of opposite phase feed cross-coupled inverters, and the remaining 15 ps is taken up by the beta ratio of the ck_out driver. The nominal duty-cycle error is now within 1.4% at every corner and pad swing.

## Offset under mismatch

The pair was sized with A_VT = 5 mV um, which gives 4 mV at 3 sigma. With the kit's mismatch model (10 samples at typical, schematic) the results are as follows.

| run | figure | sigma |
|---|---|---|
| `clk_rx_check` | duty_error_pct | 4.8% |
| static sweep, pair with ideal loads | offset at da = db | 2.5 mV |
| static sweep, as built | offset at da = db | 8.5 mV |
| static sweep, as built | offset at ck_out | 7.6 mV |

The pair alone behaves as if A_VT were about 9.5 mV um. The lvt diode loads and the comparator mirrors add more than the pair, because their gm is close to that of the pair. Doubling their length only brought the first-stage figure to 4.7 mV. Meeting 2% at 3 sigma needs about 50 um2 of pair, long-channel loads and mirrors at low gm/ID, and a resistor-loaded gain stage ahead of the comparators so that their offset is divided down. This is not done yet.
