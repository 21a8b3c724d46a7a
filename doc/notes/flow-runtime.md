# Flow runtime (routed logic, sky130hd)

The flow bench (`python3 flow/run.py`, three cores) took about 1100 s wall and 1400 CPU s in the last whole CI run. Almost all of it is in two ORFS steps: `5_1_grt` (333 CPU s, of which pin access took 4:34 CPU min) and `5_2_route` (1003 CPU s: pin access again for 4:32 CPU min, then seven detailed-route iterations with 1499, 480, 524, 130, 9, 2 and 0 violations).

## What was slow, and why

**Pin access ran twice on the same placement.** `5_1_grt` runs `pin_access` before `global_route` and stores each pin's access points in the database. `5_2_route` loads that database, and `detailed_route` then works out the same access points again from scratch. Global route's repair steps changed nothing here (no cells resized, buffered or moved), so the second pass is pure repetition. A probe on the baseline's `5_1_grt.odb` gave the same result both ways: `detailed_route -no_pin_access` (reusing the stored points) and plain `detailed_route` both had 1499 violations after iteration 0 and 480 after iteration 1, and wrote byte-identical DRC reports.

**The pin access itself is not slowed by this design's configuration.** It costs the same per pin in ORFS's own sky130hd example with this OpenROAD (26Q2). Pin access times below are from `pin_access` on the `4_cts.odb` of each design, three threads.

| Design | Instances | Unique instances | Pins analysed | Row groups | CPU | Wall |
|---|---|---|---|---|---|---|
| robslip_logic, as built | 5148 | 174 | 1384 | 2464 | 3:42 | 1:16 |
| same, PDN special wires deleted | 5148 | 174 | 1384 | 2464 | 3:33 | 1:12 |
| same, all 1612 tap cells deleted | 3536 | 172 | 1380 | 2464 | 4:13 | 1:25 |
| ORFS `designs/sky130hd/gcd`, stock | 528 | 92 | 684 | 211 | 1:17 | 0:26 |

That is about 50 ms of CPU per analysed pin in both designs, and the time does not depend on the power grid or the tap cells. The 174 unique instances are the 87 masters the netlist uses, each in both row orientations. The time splits into the pins (24 s wall), the instance patterns (15 s) and the row groups of abutting cells (37 s). Only the groups grow with the instance count. A `perf` profile puts about 40% of the time in malloc/free while a DRC worker is set up for each access point it checks (`FlexGCWorker` init). The slowness therefore belongs to this tool build, and the project cannot change it. The dont_use list, the kept `clkbuf_4`, the tap cells (platform default, 14 um), the I/O pins (platform layers met2/met3) and the routing layers (platform met1 to met5, clocks from met3) are all ORFS's sky130hd defaults or close to them, and none of them showed in these measurements.

**Detailed routing is ordinary for this platform.** Iteration 0 had 1499 violations over 5148 instances, 0.29 per instance. Stock gcd had 154 over 543 instances, 0.28 per instance, at the same CPU per instance per iteration. After iteration 1, 424 of the 480 violations were met1 shorts and spacing on signal nets, where global route puts about half of the wire (45 of 89 mm).

## Change

In `flow/config.mk`, `DETAILED_ROUTE_ARGS` holds ORFS's default detailed-route arguments (`-droute_end_iter 64 -verbose 1 -drc_report_iter_step 5`) plus `-no_pin_access`, so detailed route reuses the access points that global route stored. The hook `flow/reuse_pin_access.tcl` (`PRE_DETAIL_ROUTE_TCL`) counts the connected signal pins that have no stored access point and takes `-no_pin_access` out again if there are any. That covers a cell that global route's repair resizes or adds after pin access. In these runs it printed `every connected pin has a stored access point`. The 80 pins without access points are outputs left unconnected, such as CTS dummy loads and spare tie outputs.

This removes a whole pin-access pass, not a tuned constant. The saving grows with the design, because the row-group part of pin access grows with the instance count.


## Tried and not kept

A global-route hook (`PRE_GLOBAL_ROUTE_TCL`) raised the layer adjustment of met1 to 0.5 and of met2 to 0.4, from the platform's 0.2, to move wire off met1. Detailed route then converged in five iterations instead of seven (1316, 314, 311, 40, 0) and took 8:52 CPU min instead of 10:44. However, the wires moved: global route's setup estimate at `swap_hw` fell from -0.136 to -0.202 ns, and a resize followed. The new routing also needed an antenna diode after detailed route. The diode showed that the first version of the hook was incomplete. ORFS reran `detailed_route` with the same `-no_pin_access` after antenna repair, the new diode had no access points, and try 2 stopped with `DRT-0218 Guide is not connected to design for net rx_word.word_clk_root`. The hook now wraps `detailed_route` so that every call after the first runs pin access again. Try 3 used that hook: the reroute after antenna repair ran pin access and finished with 0 violations. Its figures failed one row, though: dly_spread_slow_ps was 337.0 (row: at most 300), with setup_slack_slow_ns 0.000, hold_slack_slow_ns 0.148, hold_slack_fast_ns 0.082, clock_insertion_slow_ns 0.680 and dly_spread_fast_ps 175.7. The other figures matched the baseline. The layer change is a tuned constant that costs timing. On a run that needs a diode, the second pin access takes back its gain. So it is not in the config.

## Figures

Commands, from `/work/main`: the baseline `SIGNOFF_DIR=/work/main/build/flow_speed/base /usr/bin/time -v python3 flow/run.py` ran before the change. The tries ran from a copy of HEAD's `rtl/` and `flow/` with the changed `flow/` files, because another session was editing `rtl/` in the working tree during these runs. That copy is `build/flow_speed/src`. For example: `SIGNOFF_DIR=/work/main/build/flow_speed/try1 /usr/bin/time -v python3 build/flow_speed/src/flow/run.py`. All runs used NUM_CORES 3 on an 8-core machine shared with other jobs. The load is from `uptime` at the start and end of each run.

| Run | Load at start, end | Wall | CPU (user+sys) | 5_1_grt wall, CPU (pin access CPU) | 5_2_route wall, CPU (pin access CPU) | Violations per iteration |
|---|---|---|---|---|---|---|
| base, config as it was | 0.64, 6.42 | 627.5 s | 1307 s | 102.6 s, 275.7 s (3:35) | 392.2 s, 872.7 s (3:38) | 1499, 480, 524, 130, 9, 2, 0 |
| try 1, reuse access points | 4.90, 3.64 | 570.4 s | 1124 s | 102.8 s, 277.9 s (3:47) | 326.0 s, 678.2 s (none) | 1499, 480, 524, 130, 9, 2, 0 |
| try 2, try 1 and met1/met2 adjustment | 3.28, 4.26 | failed | (987 s to the failure) | 113.3 s, 307.5 s (4:12) | failed in the reroute after antenna repair | 1316, 314, 311, 40, 0 |
| try 3, try 2 with the hook's reroute fix | 1.90, 3.26 | 788.9 s | 1615 s | 149.8 s, 373.7 s (5:03) | 445.2 s, 1034.4 s (none at first, 5:13 for the reroute after antenna repair) | 1316, 314, 311, 40, 0, then 0 after the diode |

Detailed-route iterations alone took 10:21 CPU min in base and 10:44 in try 1. The difference is load, since the iterations are identical. The figures printed by `flow/run.py` are identical in base and try 1, as expected from the identical routing:

| Figure | Row | base | try 1 |
|---|---|---|---|
| setup_slack_slow_ns | >= 0 | 0.035 | 0.035 |
| hold_slack_slow_ns | >= 0 | 0.152 | 0.152 |
| setup_slack_fast_ns | >= 0 | 1.373 | 1.373 |
| hold_slack_fast_ns | >= 0 | 0.085 | 0.085 |
| route_violations | 0 | 0 | 0 |
| derate_pct | >= 5 | 5.00 | 5.00 |
| clock_period_ns | <= 4.0 | 4.000 | 4.000 |
| unconstrained_endpoints | 0 | 0 | 0 |
| max_delay_ends | = handshake bits | 78 | 78 |
| cells | | 3536 | 3536 |
| core_area_um2 | | 120448 | 120448 |
| clock_insertion_slow_ns | <= 1.0 | 0.679 | 0.679 |
| clock_insertion_fast_ns | | 0.272 | 0.272 |
| dly_spread_slow_ps | <= 300 | 254.0 | 254.0 |
| dly_spread_fast_ps | | 103.5 | 103.5 |

The kept configuration is try 1's with the hook's reroute fix from try 3. Try 1 had no antenna repair after detailed route, so the fix does not change its run. Against the baseline it skips the pin-access pass that took 3:38 CPU min (218 s) in `5_2_route`. That step fell from 872.7 to 678.2 CPU s and from 392 to 326 s wall. The whole bench fell by 183 CPU s (14%) and 57 s wall (9%) on this shared machine. The rest of the time is the tool's own cost for this platform, shown above. NUM_CORES stays 3. Four cores were not tried.

## Not tried

Four cores; fewer cell masters through the dont_use list (fewer unique instances, but its purpose is the set flops); placement density, which moves cells and risks the 0.035 ns setup slack at slow; and skipping global route's own pin access, which ORFS does not offer as a variable.

## Eight lanes

The flow routes the eight-lane build on four cores (CORES in `flow/run.py`). Its route of commit 65d966c took 30 min 30 s of wall time and 5,313 CPU s (`/usr/bin/time -v python3 flow/run.py`, load 7 to 12 on the shared eight cores): 14,113 cells, of which detailed route took 3,694 CPU s and global route 1,004 CPU s. The reuse of global route's pin access held (`every connected pin has a stored access point`), and the hook ran pin access again for the reroute after antenna repair. doc/notes/logic-eight-lanes-flow.md gives its timing. The flow bench's time-out in `signoff/robslip.toml` is 90 minutes, since a CI run shares the cores with the lanes.
