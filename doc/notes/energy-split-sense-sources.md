# Energy split and the shared slice netlists

The lane's power was first split by zero-volt sources placed on each group's supply inside `spice/rx_slice.sp` and `spice/tx_slice.sp`. The sources carry no voltage, but every deck that includes the slices gained their branch equations. The blocks bench at typical (`signoff sim signoff/robslip.toml blocks --corner typical`, commit 85f8a7f, schematic with div2 and skip_sel extracted) then missed params_change with 3.79 ps against 3 ps. The largest change was drift_temp_s_per_c_code0, whose slope is counted across the whole temperature range, so 0.26 ps between the hot and cold clock runs became 3.79 ps. The clock and receiver delays moved by up to 0.23 ps and pulse_v by 0.0042 mV, which signoff then read as a level printed in the wrong unit. The CI run of 91f506e had given 0.1 ps and 0 mV against the same parameter files.

The slices are left as they were. The energy run of the blocks bench writes copies of both slices into its own run folder, with every instance placed in a group and each group's vdd and vddq behind a zero-volt source, and includes those in place of the originals. An instance that is in no group, or a group's instance that has gone, stops the bench. clk_rx is now measured on its own instead of as the remainder of vdd, and the split is checked against all four supplies.
