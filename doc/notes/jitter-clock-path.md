# Random jitter of the clock path against the margin budget

The timing-margin budget assumes about 1 ps rms of random jitter in the receive clock path. The stage-by-stage measurement (`python3 benches/jitter.py`, `doc/jitter.rst`, schematic) gives 0.69 to 1.99 ps rms over the three corners at codes 0, 64 and 127, and at slow the total passes 1.5 ps from code 64 upwards.

## Cause

Two parts carry most of it.

- clk_rx's input pair and self-biased inverters. The coupled side of the pair (ib) swings at about half the slope of the pad side (ia), 1.0 to 1.5 mV/ps against 1.8 to 2.9 mV/ps, with the same 0.75 to 0.93 mV of noise, so rx_pair alone is 0.5 to 0.9 ps. The worse side is counted, which is an upper bound, because the b side reaches ck_out only through the cross-coupled pair at a quarter of the phase inverters' strength.
- The 32 loaded stages of the deskew line, each adding 40 to 290 fs as its switched units slow its edge, so their sum in squares grows with the code.

From 12% to 62% of the noise power of the inverter stages lies below 100 MHz, from flicker noise that the small-signal run refers to the output through the stage's full dc gain. A fast edge does not see that gain, so these terms are upper bounds as well. Starting the sweep at 1 kHz in place of 1 MHz raised the total at typical and code 64 by 6%, from 1.07 ps to 1.13 ps.

## Effect and status

With 2.8 ps rms from the far die, the Gaussian term of the budget at 14.1 sigma grows from 42 ps to 48 ps at slow and code 127. The blocks bench now measures the jitter at the trained code of each corner and the model's timing margin carries it, which stays above 0.3 UI at the three corners (doc/datasheet.rst). No circuit change was tried, since the jitter is a small part of the margin.
