# Clock path drift taken as slopes near the corner

## Failure

The lane bench at ss, 1.71 V and -40 C (`signoff sim signoff/robslip.toml lane --corner slow --at temp=-40`) trains on the slow corner's committed parameter file, which is measured at 105 C. It found code 38 and on transistors sampled 0.43 UI from the eye centre, with 10 PRBS7 errors in 280 bits and 4 of 16 alignments replayed (design review R45). The parameter file then held the clock path's drift as four slopes, each from three clock-path runs within 10 C and 20 mV of the corner, and the timing margin's temperature scan promised more than 0.3 UI after the whole 145 C change.

## Cause

The clock path's delay is not straight in temperature or supply. At ss and code 0 the blocks bench gave +0.16 ps/C at 105 C and -2.2 ps/C at the -40 C crossing, so a slope taken at 105 C put the drift to -40 C near -23 ps where it is over +100 ps. The supply term bows as much: the drift tables below put the delay at 1.80 V 7.5 to 74.5 ps under the straight line between 1.71 and 1.89 V, depending on corner, code and temperature.

## Fix

The slopes are gone. `make drift` measures the delay from the clock pad to ck at codes 0, 32, 64, 96 and 127 at five temperatures and three supplies at each corner, and the model interpolates that table (`model/README.md`, Drift table). The blocks bench holds the table to a fresh run at the corner's own point and the interpolation to a fresh run at 46 C and 1.755 V (rows drift_table_change and drift_interpolation). The lane still does not track, so a lane trained at one end of the range must be retrained before it reaches the other, which `doc/corners.rst` records.
