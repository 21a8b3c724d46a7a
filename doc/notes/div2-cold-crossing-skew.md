# div2 crossing skew at ss and -40 C

## Failure

With div2 and skip_sel extracted, the largest crossing skew of ck2 and ck2b at the skip_sel inputs was 14.2 ps at ss, 1.71 V and -40 C on commit c0fedb1, against the 10 ps of the clock block's row ck2_skew, and div2 alone gave 17.0 ps in `div2_check`. On commit 9605477, whose skip deck takes only the ck2 edges with a ck2b partner inside the run, `signoff sim signoff/robslip.toml skip --corner slow --at temp=-40` gives 12.52 ps. The locked corners were within the row.

## Cause

At every ck rise one slave node falls and the other rises. The falling node passes through the slave tg's nmos as soon as ck rises, while the rising node passes through its pmos alone, since the nmos stops a threshold below the supply. With 2.52 um on both sides the rising node crossed mid-rail 33 to 35 ps after the falling one at the locked corners and 52 ps after it at the cold crossing, where the pfet's threshold is 0.89 V against the nfet's 0.82 V. Each output inverter is driven by the opposite slave node, so the output that rises follows the early node and the output that falls follows the late one. The output inverters (4/4 um) have a low trip point and a weak pull-up, which took back 43 ps at the cold crossing, and the rising output led the falling one by up to 11.8 ps.

The times were read in copies of the skip deck cut to 12 ns with skp held low, on signoff's model header of each corner and the cells of the signoff run (div2 and skip_sel extracted), with the device widths changed in the extracted div2. The layout's wiring was not redrawn for these copies. The table gives the larger of the two edge pairs at each corner.

## Fix

The slave tg's pmos is 5.04 um, twice its nmos, which brings the rising node to 35 ps behind the falling one at the cold crossing and 19 to 22 ps at the locked corners. Widening only the pmos on ckb moved ckb against ck and gave 16.5 ps at slow, so the master tg's pmos, on ck, is 3.36 um and both clocks carry 11.8 um of gate. The output inverters are 5.04/3.8 um, which centres what is left over the four corners. Stronger keepers on s and sb slowed both nodes, and cross-coupled inverters between q and qb delayed the rising output more than the falling one. `layout/clock.py` draws the cell from the schematic, so the layout needed no change beyond the new widths. The pairs stay equal in length and the cell is 29.5 x 17.6 um.

| div2 sizes (um) | typical | slow | fast | ss, -40 C |
|---|---|---|---|---|
| as drawn: slave tg 2.52/2.52, master tg 0.84/0.84, outputs 4/4 | 6.2 | 2.8 | 1.6 | 11.8 |
| keepers on s and sb 1.26/1.26 | 4.3 | | | 9.0 |
| q and qb coupled by 1/1 inverters | 11.0 | 13.2 | 12.5 | 17.2 |
| outputs 3/4 (p/n) | 12.0 | 19.3 | 15.2 | 11.7 |
| outputs 5/4 | 16.8 | 16.0 | 10.4 | 25.7 |
| slave pmos 3.78 | 7.9 | 16.5 | 8.4 | 11.8 |
| slave pmos 3.78, master pmos 2.1, outputs 4.5/4 | 1.0 | 3.3 | 3.4 | 7.7 |
| slave pmos 5.04, master pmos 3.36, outputs 5/4 | 3.9 | 6.7 | 5.2 | 2.2 |
| slave pmos 5.04, master pmos 3.36, outputs 5.5/4 | 1.9 | 1.2 | 1.8 | 8.0 |
| slave pmos 6.3, master pmos 4.62, outputs 6/4 | 1.2 | 3.1 | 2.9 | 3.7 |
| slave pmos 5.04, master pmos 3.36, outputs 5.04/3.8 (kept) | 1.8 | 4.0 | 2.1 | 4.5 |

The figures are crossing skews in ps from the cut copies, which read 11.8 ps for the drawn cell at the cold crossing where the whole deck gives 12.52 ps. The 6.3 um pmos gains little more and puts another 2.5 um of gate on each clock.

With the kept sizes drawn and extracted, `signoff run signoff/clock.toml -j 1` on commit 668c1c7 passed DRC, LVS, extraction, the planted fault and every row, with ck2_skew_ps of 2.42 ps (typical), 4.86 ps (slow) and 3.06 ps (fast), slip_ui from 1.99898 to 2.00114 UI and min_pulse_ns of at least 0.9907 ns. ck2s follows ck by 309.4, 404.5 and 236.0 ps. At the cold crossing `signoff sim signoff/robslip.toml skip code_latch --corner slow --at temp=-40` on the same commit gives 6.15 ps, slip_ui from 1.9992 to 2.0009 UI and min_pulse_ns of 0.986 ns, and ck2s follows ck by 398 ps there against 426 ps before.

ck2 now rises 5 to 13 ps earlier against the clock source, and the heavier tgs put ck's and ckb's edges about 2.5 ps later in the skip deck. The skip deck places two of its skp toggles on the synchroniser's sampling point at each locked corner, so those phases were found again on the resized cell by moving one toggle at a time in copies of the deck until sync1 moved a whole ck2 period later. They are now 0.825 and 0.796 ns (fast), 0.889 and 0.861 ns (typical) and 0.950 and 0.923 ns (slow) for a rising and a falling skp. The deck's earlier phases sat 5 to 8 ps ahead of these points, and 15 to 17 ps ahead of the drawn cell's own at fast, where the whole deck on commit 9605477 caught both toggles at the near ck2 rise with no lengthened delay.

The result leans on the alignment of ck and ckb, because the slave pmos opens on ckb's fall. `benches/blocks/div2_check.sp`, run by hand at the cold crossing on signoff's model header and the extracted cells of commit a2d960b, gives a q and qb skew of 10.8 ps (17.0 ps with the cell as drawn before). Its clock buffer carries 35 and 40 fF against the skip deck's 52 and 57 fF, so ckb leads ck by 13.5 ps against 20 ps. The row is judged on the skip deck. The cell draws 390 uW at 1 GHz there against 361 uW before, and divides up to 1.5 GHz against 1 GHz.

The heavier tgs move the model's timing parameters. `signoff sim signoff/robslip.toml blocks --corner slow -j 2` on commit 2c67cb2 stopped at its model step, because the model was not built in that tree, so it gave no row. Its block measurements had run before that and printed a smallest tree capture margin of 190 ps (the first stage's hold), clock_rise_delay and clock_fall_delay 2.5 and 3.4 ps later than in `tests/cases/params_slow.txt`, and tree_latency and skip_latency 49 and 31 ps earlier. The parameter files must be written again with `make params` before the blocks bench's params_change row can hold.
