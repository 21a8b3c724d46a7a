# clk_buf complement split

## Concern

The complement chain of clk_buf starts from an always-on pass gate (xnt and xpt, 0.5/1 um) in place of the inverter that starts the in-phase chain, so that both chains begin together. Read against the tables, the gate's output b0 was expected to have 20-80% edges about three times slower than inb beside it, and the question was whether that costs skew between ck and ckb or duty cycle.

## Measurement

`benches/blocks/clk_buf_check.sp` (schematic) now prints the 20-80% edges at the split (`split_inb_*_ps`, `split_b0_*_ps`) beside the skew and duty-cycle figures it already gave. All times are in ps.

| Corner | inb rise / fall | b0 rise / fall | skew_rise_ps / skew_fall_ps | duty_error_pct (input) |
|---|---|---|---|---|
| typical | 33.6 / 26.8 | 59.3 / 30.4 | -1.78 / 1.50 | -1.18 (-0.66) |
| slow | 41.5 / 38.6 | 69.4 / 46.5 | -0.27 / -0.55 | -0.96 (-0.21) |
| fast | 29.3 / 19.7 | 51.8 / 21.0 | -1.99 / 1.88 | -1.04 (-0.91) |

The rising edge of b0 is 1.7 to 1.8 times that of inb and the falling edge 1.1 to 1.2 times. The gate also crosses mid-swing 4 to 17 ps before inb. The couplers take both differences out by the second stage, so ck and ckb stay within 2 ps of each other at every corner and clk_buf adds at most 0.75% to the duty-cycle error of its input.

## Sizes tried

The slow rise of b0 is set by the pass gate's own diffusion capacitance against the resistance of its PMOS near the top of the swing, so it hardly changes with the gate's width. The same deck, with the b0 edge taken at 1 GHz, was run with other widths of xnt and xpt.

| xnt / xpt (um) | b0 rise, typical | skew rise / fall, slow | duty_error_pct, typical / slow / fast |
|---|---|---|---|
| 0.42 / 0.84 | 60.1 | 0.86 / 0.71 | -1.25 / -1.01 / -1.07 |
| 0.5 / 1 (kept) | 59.3 | -0.27 / -0.55 | -1.18 / -0.96 / -1.04 |
| 0.75 / 1.5 | 59.6 | -2.17 / -2.29 | -1.08 / -0.88 / -0.91 |
| 1 / 2 | 62.7 | -2.79 / -2.87 | -1.08 / -0.86 / -0.91 |

A wider gate loads the driver of `in` more, which also moves the input duty error, and it widens the skew at slow. No width gives a clear gain, so the gate stays at 0.5/1 um.
