# tx_driver complement split

## Concern

data_b is made from din through an always-on pass gate (xmtg, 1/2 um) and the inverter xmic, while data is made through two inverters. Read against the tables, the pass gate's output din_d was expected to have 20-80% edges about three times slower than din_n beside it, and the question was whether that costs skew at the pad, which appears as duty-cycle error on the forwarded clock.

## Measurement

`benches/blocks/tx_driver_check.sp` (schematic) now prints the 20-80% edges of din_n and din_d over one 1010 stretch, and `complement_skew_rise_ps` and `complement_skew_fall_ps`, the mid-swing crossing of data_b less that of data as data rises and as it falls. All times are in ps.

| Corner | din_n rise / fall | din_d rise / fall | complement skew rise / fall | skew_ps at the pad |
|---|---|---|---|---|
| typical | 56.2 / 35.3 | 68.1 / 45.5 | -7.9 / -2.6 | 0.4 |
| slow | 65.3 / 48.0 | 77.3 / 60.2 | -6.1 / -3.2 | 7.7 |
| fast | 50.5 / 27.5 | 63.2 / 36.6 | -11.2 / -0.6 | -4.7 |

The pass gate's edges are 1.2 to 1.3 times those of the inverter, not three times, because din is driven hard and din_d carries only the xmic gates. data_b crosses up to 11 ps before data, and the weak cross-coupled pair on data and data_b keeps the pad skew to the figures that `doc/notes/tx_driver-skew.md` gives.

## Sizes tried

The same deck was run with other widths of xmtg_n and xmtg_p.

| xmtg_n / xmtg_p (um) | skew_ps, typical / slow / fast | complement skew, worst corner and edge |
|---|---|---|
| 0.5 / 1 | 13.1 / 22.6 / 6.3 | 50.1 |
| 0.75 / 1.5 | 2.8 / 10.1 / -2.4 | 14.1 |
| 1 / 2 (kept) | 0.4 / 7.7 / -4.7 | -11.2 |
| 1.5 / 3 | -0.8 / 7.3 / -6.1 | -23.9 |
| 2 / 4 | -0.8 / 7.9 / -6.4 | -33.1 |

A wider gate makes din_d faster than din_n and data_b crosses earlier by more, and a narrower one makes it cross late. The present size gives the smallest complement skew, and no other size narrows the spread of pad skew over the corners (12.4 ps), so it is kept.
