# Lane simulation time

The first typical run of `signoff sim signoff/robslip.toml lane` took 945 CPU seconds for the 366 bits of its lane deck, 2.58 s a bit, on a machine shared with about six other jobs. The deck holds about 1150 MOSFETs and 6864 circuit equations. The MOSFETs are spread over the blocks as follows.

| Block | Instances | MOSFETs |
|---|---|---|
| demux12 | 6 | 384 |
| tx_driver | 2 | 248 |
| deskew_line | 1 | 224, now 192 |
| skip_sel | 1 | 96 |
| div2 | 2 | 64 |
| clk_buf | 2 | 48 |
| strongarm, sr_latch, dlatch | 5 | 64 |
| clk_rx | 1 | 26 |

## Where the time goes

The first 30 ns of that lane deck were run with `rusage all` and one change at a time (typical, schematic). Times are CPU seconds.

| Run | Timepoints | Iterations | Load | Factor | Solve | Total |
|---|---|---|---|---|---|---|
| as run (SPARSE 1.3) | 2116 | 9031 | 89.4 | 36.6 | 20.2 | 157.4 |
| option klu | 2112 | 9005 | 73.8 | 8.5 | 2.6 | 99.0 |
| klu, tran maximum step 60 ps | 1906 | 8497 | 72.6 | 7.7 | 2.4 | 97.0 |
| klu, option bypass=1 | 2109 | 9091 | 58.0 | 8.1 | 2.5 | 82.4 |
| klu, bypass, deskew units merged | 2109 | 9091 | 51.9 | 7.3 | 2.3 | 73.8 |
| klu, bypass, deskew merged, driver legs merged | 2117 | 9118 | 38.5 | 5.1 | 1.7 | 54.1 |

ngspice 45 is built with KLU but the lane deck runs on SPARSE 1.3, which spends over a third of the time in factoring and solving the matrix. With KLU the device evaluation is three quarters of the time, so the cost follows the MOSFET count, and the demux tree, the two drivers and the deskew line carry most of it. The time step is set by the truncation error and not by the 20 ps maximum step. A 60 ps maximum step removes a tenth of the points but doubles the rejected ones and saves 2%. Each point takes about 4.3 Newton iterations.

## Changes and their figures

The deskew line now switches the two dly6 units of each stage as one m=2 unit, which removes 32 MOSFETs and 32 nodes with their inner nodes. The whole lane deck was rerun with the analysis of `benches/lane.py` at the commit before these changes, on the same shared machine.

| Run | eye_height_mv | eye_width_ui | sample_offset_ui | energy_pj_per_bit | prbs_errors | lane_cpu_s | cpu_s_per_bit |
|---|---|---|---|---|---|---|---|
| first signoff run | 163.721 | 0.9711 | -0.019684 | 6.3308 | 0 | 945 | 2.58 |
| refactored cells | 163.721 | 0.9711 | -0.0196835 | 6.33077 | 0 | 863 | 2.36 |
| refactored cells, klu | 163.734 | 0.9711 | -0.0197192 | 6.33071 | 0 | 513 | 1.40 |
| refactored cells, klu, bypass | 163.340 | 0.9711 | -0.0197783 | 6.33048 | 0 | 430 | 1.17 |
| refactored cells, klu, driver legs merged | 163.694 | 0.9711 | -0.0196424 | 6.33081 | 0 | 438 | 1.20 |

The refactored cells give the same figures as the first run. KLU changes only the pivot order, and the eye height moves by 0.013 mV. Device bypass skips the evaluation of devices whose voltages have not moved, and it moves the eye height by 0.38 mV, so it is not used. CPU times on this machine vary by about 10% between runs with the load of the other jobs.

## Driver legs

In the lane the six enabled legs of each tx_driver are identical and driven alike, and so are the two disabled ones, so one leg at m=6 and one at m=2, with the enable nets joined through 167 ohm and 500 ohm in place of six and two 1 kohm sources, is the same circuit. It removes 168 MOSFETs and gives the figures in the last row. The merge has to be made where the enables are tied, in tx_slice and the lane deck, since the tx_driver cell keeps one enable pin per leg. Note that ngspice here refuses m= on an instance of a subcircuit without parameters, and with a parameter it ignores m= for the kit devices nested inside (a tx_leg at m=6 gave the pad level of a single leg), so a merged leg must carry the multiplier on each device.

## Fix

The lane deck of `benches/lane.py` now sets `option klu`. The driver legs stay separate, since merging them would change the netlist that the lane simulates away from the cell's own. Each corner's lane also runs as two transient runs side by side (the PRBS run and the skip states of the latency replay), one ngspice thread each.

## Wall time of a whole run

Once the flow, the squelched clk_rx and code_latch were in, `bash .ci/run` took 3600 s on 8 cores (commit 56905ad), against about 30 minutes aimed for. The lane bench was the longest job: it ran the whole blocks measurement (about 900 s under that load) before its two transients (about 1300 s), and signoff ran more than twenty ngspice processes at once, so every run took about twice its CPU time.

The lane bench now trains on the committed parameter file of its corner, which the blocks bench holds to its fresh measurement (project rows params_change and params_level_change), so the blocks measurement runs once per corner. The two configurations run side by side, the blocks bench runs four of its ngspice runs at a time, and the duty, idle, skip, code_latch and deskew code decks run on KLU, the first four with a longer maximum step. Each change of figure is given in the deck's comment. The run of commit c0fedb1 (only the first two of those changes and KLU in the duty and idle decks) took 2873 s: 680 s for the clock block's configuration beside 1920 s for the lane's spec stage and 848 s for its faults. The lane transients took 1.8 to 2.5 CPU s per bit and ended 1430 to 1750 s into the spec stage, and the flow started 1035 s in, once signoff had a free slot, and took 923 s.

Running the blocks bench at a lower priority (nice 5) let the lane transients finish sooner, but the blocks runs then starved and ended after them, so that was taken out again.

The run of commit 98093cc, with all of these changes and with the blocks bench grown by the slicer's resolution, the stage-by-stage jitter, the timing margin and a run at ss, 1.71 V and -40 C for the row slicer_resolution_cold, took 2818 s: 369 s of spec for the clock block's configuration beside 1950 s of spec for the lane's, then 740 s of faults. The lane transients ended 1415 to 1818 s into the run at 1.8 to 2.5 CPU s per bit, the flow started 767 s in and took 1109 s, and the cold blocks run started only at 1543 s, once the locked corners were done, and took 535 s. The faults stage runs the blocks bench at three corners two at a time for vref_wrong_tap. The aim of about 30 minutes is still missed by about 17 minutes; the lane's transients alone take about 25 minutes under that load.

## Where a whole run spends its CPU

The run of commit 2cdbb74 (`bash .ci/run` on a clean clone, empty HOME) took 2793 s, and every process's CPU time was sampled every 2 s from /proc while it ran. The processes took 15,789 CPU s in all, most of it with all eight cores busy, where each run takes about 1.5 times the CPU it takes alone (the deskew code run took 410 s at typical in the spec stage and 266 s in the faults stage, which had fewer runs beside it).

| Runs | CPU s |
|---|---|
| lane, three corners, two transients each | 4970 |
| blocks, three corners and ss at -40 C | 3726 |
| blocks under vref_wrong_tap, three corners | 2263 |
| flow (OpenROAD) | 1408 |
| clk_rx_duty, three corners and 10 mismatch samples | 1221 |
| clk_rx_idle, three corners | 794 |
| skip, in each of the two configurations | 362, 361 |
| code_latch, three corners | 270 |
| slicer, three corners and 10 mismatch samples, and under slicer_pair_width | 136, 141 |
| building and unit tests | about 120 |

Three things beyond the CPU itself set the wall time. The model's build ran one compiler at a time for the first 135 s. signoff starts the runs in the order of the rows that first need them, with eight at a time, so once the lanes, the blocks runs and the first two skip runs had started, the rest went through two slots, the flow started only at 770 s and the cold blocks run at 1641 s, and the spec stage ended with two runs left at 2145 s. signoff also splits its cores among a configuration's planted faults, so the three faults of the lane's configuration got two runs each, and vref_wrong_tap ran its three blocks corners as two, then one, for 651 s in all.

The deskew code run set the blocks bench's longest chain. Its history effect and the split into two runs are in deskew-codes-split.md. A 20 ps maximum step (against 10 ps) halved its CPU but moved every delay by 12 to 20 ps, and clocking the line only in bursts around the measured edges saved 6%, because the 10 ps step and not the switching sets its time, so both were dropped.

One lane run stepping through the four skip states, with the trained state held on for the compared bits, would simulate 340 ns in place of 192 and 220 ns, 17% less, but as one chain 55% longer than the longer of the two runs, and the lane transients already end the spec stage, so it was written but not kept (it was not run to its end).

The changes are a parallel build of the model, the project's rows ordered with the longest runs first, nine signoff runs at a time (so that each planted fault of the lane's configuration gets three), and the deskew code table in two runs side by side.

The run of commit 91f506e, with those changes, took 2387 s. The build and unit tests took about 60 s against 135 s. The faults stage took 403 s against 651 s, with vref_wrong_tap's three blocks runs side by side. The spec stage of the lane's configuration took 1925 s, and in it the processes took 13,983 CPU s, 7.3 cores on average over its length, so the stage is now held by the CPU it needs rather than by the order of its runs. The flow started at 632 s and ended at 1795 s, the cold blocks run started at 650 s, and the last of the six lane transients (lane_skips at fast, 1016 CPU s) ended at 1982 s. About 30 minutes would need about a quarter less CPU in the spec stage, most of it in the lane transients (4970 CPU s) and the four blocks runs. A second run, on commit 9a42a05, took 2326 s: 1867 s of spec and 416 s of faults.
