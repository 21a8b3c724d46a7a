# clk_rx squelch when a running clock stops

## Failure

A running forwarded clock that stops with the pad low left the squelch open. At typical (schematic, clock block extracted) ck_out rose 2.9 ns after the last pad fall of one stop and 2.5 ns after that of another, and then rested high, for 14 ns in the first case and to the end of the run (23 ns) in the second. present fell 6.8 ns after the last pad edge, but the clock gate passed present to enable only while p1 was high, and p1 stayed low. The gate closed only when noise lifted p1 again. At slow ck_out rose 3.6 ns after the last pad fall and stayed high through the whole stop, and at fast it rose after 1.9 ns and stayed high for 9.7 ns, until noise lifted p1. The extra rise toggled div2 once more (5.2 ns after the last pad fall at typical), so the framing moves after the restart with no sign from the circuit.

These figures come from copies of the clock path (in the build folder, not committed): the bench clock through a tx_driver at its default code and the package pair into rx_term and clk_rx, with the seeded noise of `tests/cases/clk_rx_idle_noise.sp` on the pad, ck_out loading the deskew line at code 64, clk_buf and div2, and the clock stopping low for 19 ns, high for 20 ns and low again after 12 periods from a running start. The clk_rx was that of commit 2a71d33 with present brought out as a port, run in ngspice with the signoff header of each corner but without signoff's ngspice settings (no compatibility mode). The same copies with the kept design gave present's fall within 0.07 ns of the figures of the idle deck below.

## Cause

Once the pad rests, clk_rx's threshold filter follows it and the self-biased inverters recentre (doc/notes/clk_rx-duty-cycle.md), so p1 leaves its last level and crosses mid-rail some time after the last pad edge, in the opposite direction. A stop low therefore gives a ck_out rise, and a stop high a ck_out fall. Later p1 rests near mid-rail, where noise moves it.

The old squelch was much slower than this drift. Each hold refilled with about 2 uA into about 20 fF and present's NOR tripped near 0.9 V, so present fell 6.8 ns after the last pad edge at typical, 13.0 ns at slow and 4.6 ns at fast. p1 crossed mid-rail 2.4 to 2.9 ns, 2.9 to 3.5 ns and 1.8 to 2.0 ns after it. After a stop low the latch, transparent only while p1 is high, missed present's fall. After a stop high p1 rose again at 2.9 ns, and the latch closed the gate only because p1 happened to be high when present fell.

## Fix

The gate now closes asynchronously and opens synchronously. disable is a NAND of enable and present, so ck_out goes low as soon as present falls, whatever p1 is doing, and enable is cleared through the latch's own loop. When present rises again, enable follows it only in the next high phase of p1, as before, so the gate opens while ck_out is already low.

For this to leave no edge, present must fall before p1 drifts, at every corner. The holds now refill with 7 uA (1.26/0.5 um from the bias) into a 2 um MIM square, about 13 fF with the pump and the gates, and the detector has lvt pull-downs of 1 um against series pull-ups of 0.84 um, which trip near 0.7 V in DC. present now falls 1.9 ns after the last pad edge at typical, 2.5 ns at slow and 1.4 ns at fast, 0.4 to 0.6 ns before p1 drifts. The limit on the other side is the ripple of a hold while the clock runs, since a hold that reached the threshold between two pulses would cut a running pulse. Between pulses a hold now rises by at most 0.32 V at typical, 0.23 V at slow and 0.45 V at fast, against the 0.9 V at which present falls in a ramp. Two inverters give present a clean full-swing edge, for the gate and for the logic, whose flop takes present's fall to set its clock-lost flag. present leaves clk_rx and rx_slice as a port.

The attempts, in copies of the clock path at the corners named:

| Hold refill and detector | present falls after the last pad edge (ns) | p1 first crosses mid-rail, earliest stop (ns) | ck_out while stopped |
|---|---|---|---|
| 2 uA, 3 um MIM square, NOR of 0.42 um nfets and 1.68 um pfets (commit 2a71d33) | 6.82 typical, 13.00 slow, 4.57 fast | 2.45, 2.94, 1.86 | rise and rest high after a stop low |
| 4.8 uA, 2 um MIM square, same NOR | 2.97 typical | 2.45 | rise, then fall when present falls |
| 7 uA, 2 um MIM square, 1 um nfets | 2.21 typical, 2.89 slow, 1.62 fast | 2.43, 2.94, 1.84 | runt of 0.14 ns at slow after a stop low |
| 7 uA, 2 um MIM square, 1 um lvt nfets, 0.84 um pfets (kept) | 1.86 typical, 2.50 slow, 1.35 fast | 2.43, 2.93, 1.84 | none |

## Testbench

`benches/clk_rx_idle.sp` keeps its idle windows and then runs the forwarded clock for 22 periods, stops it low for 20.5 ns, restarts it with a rise for 21 periods, stops it high for 20.5 ns, restarts it with a fall, and after 16 periods stops it low once more for 3.5 ns, just longer than present's fall at every corner. The seeded noise runs through all of it, and `benches/clk_rx_idle_noise.py` now writes 160 ns of it with its first 64 ns unchanged. The bench clock switches between a pulse source and a rest level only while the two are equal, so the source has no glitch.

stopped_edges counts ck_out edges in each stop from half a period after the last pad edge, by which time ck_out has answered that edge at every corner, to the first pad edge of the restart. One fall is allowed where the last pad edge left ck_out high, since it ends that pulse, and a ck_out still high at the restart counts as an edge. The row clk_rx_stop_edges holds it at 0 at every corner. The bench also prints the periods from each restart until ck_out runs with whole periods (restart_low_periods, restart_high_periods, counted as start_periods), present's fall after each long stop, its 90% to 10% fall time, and how long and how low present went in the short stop.

## Results

Schematic, `signoff sim signoff/robslip.toml clk_rx_idle --corner CORNER` on commit 9dfa5ca. A run takes 9 to 11 minutes on one core.

| Corner | stopped_edges | idle_edges | start_periods | Restart from low, from high (periods) | present falls after a stop low, high (ns) | present's fall, 90% to 10% (ps) | present in the short stop, time low (ns) and lowest level (mV) | Idle current (uA) |
|---|---|---|---|---|---|---|---|---|
| typical | 0 | 0 | 2.73 | 4.24, 2.71 | 1.91, 1.93 | 86 | 2.13, -15.6 | 1431 |
| slow | 0 | 0 | 3.80 | 4.32, 3.79 | 2.55, 2.55 | 107 | 1.52, -18.4 | 1229 |
| fast | 0 | 0 | 2.66 | 3.16, 2.65 | 1.37, 1.39 | 68 | 4.22, -16.4 | 1800 |

After each stop low ck_out stays low, and after the stop high it falls exactly once, when present falls. idle_edges, start_periods and the idle current are those of the same bench on commit 2a71d33 to within 0.001 periods and 1.3 uA, since the idle windows keep their noise. In the short stop present undershoots ground by 16 to 18 mV at its fall and returns to vdd once the restarted clock has emptied both holds.

At the cold crossing (`signoff sim signoff/robslip.toml clk_rx_idle --corner slow --at temp=-40`, ss, 1.71 V, -40 C, on the deck of commit 1e8bb26 with its vectors renamed) stopped_edges and idle_edges are 0, and present falls 2.99 and 3.01 ns after a stop low and high. ck_out was still at 1.41 V half a period after the last pad fall of the long stop low, so its late fall there counted as the one allowed fall. start_periods is 10.0 there, as in doc/notes/clk_rx-cold-start.md, and the restarts take 5.49 periods from low and 7.90 from high.

Schematic, clock block extracted, `signoff sim signoff/robslip.toml clk_rx_duty --corner typical` on commit 5658a52, whose clk_rx is that of 9dfa5ca (nominal and 10 mismatch samples): the duty-cycle error at ck_out is 0.322% and -2.389% at ck, against 0.32% and -2.39% in the CI run of commit 91f506e, with 238.5 ps of delay from the pad and 2.47 mW in clk_rx. Over the samples the mean less and plus 3 sigma are -0.40% and 0.95% (-0.41% and 0.99% in that CI run), within the 2% of clk_rx_duty_mismatch. The devices added to clk_rx change the mismatch draws of the blocks that follow it in the netlist, so the sigma at ck (0.86% now, 1.72% before) comes from other draws of the deskew line and clk_buf. While the clock runs, disable stays low, so the new gate adds no load to p1, n1 or ck_out.

A copy of `benches/blocks/clk_rx_check.sp` at typical, run with signoff's ngspice settings, drives clk_rx alone with pad swings of 0.8, 1 and 1.2 times the nominal. present stays high from 2.2 ns on in all three, and a hold peaks at 0.30, 0.28 and 0.27 V between pulses.

The lane at typical (`signoff sim signoff/robslip.toml lane --corner typical` on commit d900338, schematic, clock block extracted, 1361 s of CPU and 13 minutes of wall time) compared 280 PRBS7 bits with no error, with 18 aligned words, 13.41 ns of latency, an eye of 167.0 mV and 0.978 UI at the slicer input and 7.18 pJ/bit, the same as in the CI run of commit 91f506e to within 0.01 pJ/bit and 0.2 mV.

## Parameter files

`signoff sim signoff/robslip.toml blocks --corner typical` on the netlists of commit 96cd876 (those of 5658a52 but for comments) gave params_change_ps = 4.21 against the 3 ps of the row params_change, and params_level_change_mv = 0.44. The largest change is the clock path's temperature slope at code 0, 0.416 ps/C against 0.387 ps/C in `tests/cases/params_typical.txt`, which counts 145 times over the temperature range. The supply slope at code 0 gives 3.92 ps on the same count, and every delay and code step moved by less than 0.3 ps (rise and fall delays 1955.17 and 1935.46 ps, against 1955.20 and 1935.46 ps). The parameter files were not regenerated.

The slopes come from three clock-path runs 20 C and 40 mV apart, so 0.6 ps of delay in one run moves the temperature slope by the 0.029 ps/C seen. The three runs of that blocks run (clock_hot, clock_cold_high and clock_cold_low) were repeated with the clk_rx of commit 2a71d33 in place of the new one, and the drift fit of benches/params.py was applied to both sets (with the pad's own mid-level, so the values differ from the bench's). The temperature slope at code 0 was 0.402 ps/C with the old clk_rx and 0.377 ps/C with the new one, a change of 3.6 ps over the range. The old clk_rx alone with ngspice's reltol at 0.0009 in place of 0.001 gave 0.358 ps/C, a change of 6.4 ps. With reltol at 1e-4 for both, the two clk_rx gave 0.279 and 0.282 ps/C at code 0 (0.45 ps over the range) and supply slopes of -16.751 and -16.748 ps per 10 mV, so the change of params_change comes from the solver's step choice and not from the circuit. The same runs put the temperature slope at code 0 some 0.1 ps/C below the value that the default tolerance gives, 15 ps over the range, so the committed slope carries an error of that size whatever the circuit.

## Not covered

The squelch under mismatch (the comparators' offsets, the refill currents and the detector's threshold), the die and passive crossings other than the cold one, and the lane at slow and fast with this clk_rx were not run. The race between present and p1 leaves 0.4 to 0.6 ns at the locked corners. Among the crossings only the cold one was run with a stop.
