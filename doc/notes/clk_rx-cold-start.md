# clk_rx start-up at ss and -40 C

## Failure

`signoff sim signoff/robslip.toml clk_rx_idle --corner slow --at temp=-40` (ss, 1.71 V, 0.475 V, -40 C, res and cap high, schematic) gives start_periods = 10.0 against the 6 periods of the row clk_rx_start. The locked corners give 2.73 (typical), 3.80 (slow) and 2.66 (fast) in the CI run of commit c0fedb1 (`bash .ci/run`). The idle figures hold at this crossing: no ck_out edge in either idle window, with 43.0 mV peak to peak at the pad.

The first forwarded clock edge reaches the pad at 45.36 ns. ckr (ck_out of clk_rx) first rises at 52.28 ns, 6.9 periods later. Its first three high times are 0.625, 0.705 and 0.639 ns, outside the 0.4 to 0.6 ns that the bench takes as running, so the first whole period starts at the third rise, at 55.36 ns. From there every period lies within 0.945 to 1.105 ns and every high time within 0.47 to 0.56 ns.

On the working tree of commit 12a250a the same command (`--out build/cold/idle_cold`) repeats these figures (start_periods = 9.9988).

## Cause

Two parts of clk_rx are slow at this crossing, and the later one sets the figure. The squelch opens 6.9 periods after the first edge, against 3.8 at the slow corner. The coupled inverters behind the pair need 10.0 periods before ck_out's high time comes within 0.4 to 0.6 ns, against 1.8 at the slow corner, and they would set start_periods to 10.0 even with the squelch open from the first edge. Both follow from the rise of the thresholds in the cold, which at ss and 1.71 V takes most of the current of the devices that work near their threshold.

### Runs

Copies of the signoff run's deck write the inner nodes of xrx.xclkrx (`build/cold/idle_probe_cold`, ngspice on the run's own header and cells, schematic). The slow copy (`build/cold/idle_probe_slow`) differs in `.temp 105` only, which is the slow corner's deck, and gives start_periods = 3.80 as in CI. In a further pair of copies the output nor's disable inputs are tied low (`build/cold/idle_open_cold` and `idle_open_slow`), so ck_out follows p1 from the start whatever the squelch does. Operating points of clk_rx alone, with the pad at 117 mV (the running clock's mean), give the bias currents and thresholds (`build/cold/op_cold`, `op2_cold` and their slow copies). Times below are from the first clock edge at the pad, at vdd/2 unless named otherwise.

| Event | slow (ns) | ss, -40 C (ns) |
|---|---|---|
| out_down first above vdd/2 | 0.19 | 0.21 |
| hold_down below vdd/2 | 0.23 | 0.26 |
| hold_up below vdd/2 | 2.97 | 4.98 |
| present above vdd/2 | 3.08 | 5.29 |
| enable above vdd/2 | 3.40 | 6.58 |
| disable below vdd/2 | 3.59 | 6.74 |
| first ck_out rise | 3.80 | 6.92 |
| start_periods, squelch as drawn | 3.80 | 10.0 |
| start_periods, disable tied low | 1.82 | 10.0 |

### Squelch

The late node is hold_up. The down comparator fires at the first low phase, because the pad leaves the high idle level and pad_up drops below mean at once. The up comparator needs the pad above mean_up, which starts 37 mV above the pad's high level and falls with the pad's mean. Its largest overdrive in periods 0 to 5 is -20, 4, 26, 41, 41 and 51 mV at -40 C, and within 4 mV of that at the slow corner, since both levels are resistor ratios. The comparator's answer to the same overdrive is smaller in the cold. out_up peaks at 0.17, 0.36, 0.62, 0.73, 0.75 and 0.85 V in periods 0 to 5, against 0.33, 0.50, 0.71, 0.79, 0.82 and 0.92 V at the slow corner. The comparator tail carries 167 uA against 227 uA, and the lvt pump that empties hold_up has a threshold of 0.64 V against 0.50 V. Pulses of 0.6 to 0.85 V leave the pump little overdrive, and the lowest value of hold_up in periods 3 to 6 is 1.51, 1.31, 0.58 and 0.34 V, where at the slow corner it reaches 0.54 V in period 3 and 0.03 V in period 4. The up hold costs 2.0 periods more than at the slow corner.

The clock gate costs one more period. While hold_up sits near 0.6 V, present rises only to 1.4 V, and in the first high phase of p1 after present rises enable reaches 0.69 V and falls back when the gate closes. The latch's minimum-size transmission gate and inverter take the next high phase of p1, 1.3 ns after present, to set enable. At the slow corner enable follows present within 0.32 ns.

### Coupled inverters

The core runs from the first edge whether or not the squelch is open. The low times of p1, which become ck_out's high times once the gate opens, are 0.66, 0.75, 0.81, 0.63, 0.66, 0.72 and 0.67 ns in periods 2 to 8 at -40 C, and 0.51 to 0.59 ns from period 1 on at the slow corner. In period 4 at -40 C p1 rises only to 1.10 V, and with disable tied low ck_out misses that pulse and stays high for 1.75 ns. ck_out's first whole period begins at the p1 fall 9.9 ns after the first edge, and with the gate tied open start_periods is 9.9992, the same as with the squelch as drawn.

The disturbance is the same at both temperatures. The pad's mean falls from the idle high level (229 mV) to 117 mV, and ref follows it with a time constant near 2.5 ns, reaching 202, 159, 135 and 121 mV in the 1st, 3rd, 5th and 7th nanosecond at -40 C and within 4 mV of that at the slow corner. The pair's outputs carry this as a slow change of their dc levels, which the coupling capacitors pass to ia and ib and the 48 kohm feedback removes. How much the duty cycle moves meanwhile depends on the swing at ya and yb. In period 7 ya swings from 0.40 to 1.26 V at -40 C and from 0.30 to 1.56 V at the slow corner, from 0.24 and 0.19 V peak to peak at ia.

The operating points show why. The self-biased inverters carry 8.7 uA at their trip point at -40 C, against 67 uA at the slow corner and the 80 uA of the cell's design at typical, and the phase inverters, biased at nearly the same point, 7 to 10 uA against 62 to 74 uA. At the trip point of 0.77 V the nfet's threshold is 0.82 V and the pfet's 0.89 V. The two add up to 1.72 V, the whole supply, so at the trip point the nfet sits 50 mV below its threshold and the pfet 43 mV above it. At 105 C the thresholds are 0.71 V and 0.59 V, together 0.41 V less than the supply. With an eighth of the current the inverters slew ya only about 0.85 V in a half period, and the phase inverters, which switch at their own trip point, turn every change of ya's dc level into a change of duty cycle.

The bias reference is also lower (15.3 uA in the diode against 20.0 uA), because the diode's gate voltage grows in the cold, and the pair's tail carries 286 uA against 386 uA. The effect of the pair's lower current was not separated from that of the inverters in these runs.

## Fix

The self-biased inverters now use low-threshold devices (nfet_01v8_lvt at 3/0.15 um, pfet_01v8_lvt at 6/0.35 um, the shortest pfet_01v8_lvt that the kit models). In an operating point of one inverter with its input tied to its output (schematic) they carry 83 uA at their trip point at ss, 1.71 V and -40 C, against 8.2 uA with regular devices, and 200 uA at typical and 311 uA at ff, 1.89 V and -40 C. ya then swings from 0.07 to 1.64 V at the crossing, against 0.32 to 1.21 V, from 10 to 15 ns after the first clock edge in the copies of the idle deck below. The phase inverters and the cross-coupled pair keep regular devices (doc/notes/clk_rx-cold-duty.md).

The faster core uncovered two slower parts, and each was changed as well.

- The start then followed ref. With the regular devices ref's settling from the idle high level was hidden behind the slow inverters. With the lvt inverters the start still took 6.76 periods, and a larger ref capacitor made it longer, so ref's filter capacitor was halved to a 10 um MIM square (about 0.2 pF, tau near 1.1 ns with the 5.3 kohm).
- After a stop the lvt loop recentres faster, so p1 drifted across mid-rail 2.56 ns after the last pad fall, before present fell at 2.98 ns, and ck_out gave a pulse in the stop low. The feedback resistors went from 48 to 94 kohm (w 0.35, l 100), which moved the drift to 2.52 ns against 2.23 ns with 48 kohm, and the hold capacitors from 2 to 1.5 um MIM squares, so that present falls sooner. 117 kohm gave a later drift but a start of 8.8 periods.

The attempts were run in copies of the signoff run's cold deck (`signoff sim signoff/robslip.toml clk_rx_idle --corner slow --at temp=-40`, ss, 1.71 V, -40 C, res and cap high, schematic), cut at 80 ns after the first start and the stop low, with clk_rx's subcircuit put in place in the deck's cell file. Times after the stop are from the last pad fall.

| clk_rx | start_periods | present falls (ns) | p1 crosses mid-rail (ns) | ck_out in the stop low |
|---|---|---|---|---|
| as drawn (commit 9605477) | 10.00 | 2.99 | not within 12 ns | low |
| lvt self-biased and phase inverters (whole idle deck) | 6.79 | 2.99 | | rises and falls |
| lvt self-biased inverters | 6.76 | 2.98 | 2.56 | rises to 1.75 V |
| and 1.5 um holds, 6 um pumps | 6.77 | 2.67 | 2.56 | rises to 1.71 V |
| and ref at 16 um | 8.76 | 2.67 | 2.62 | rises to 1.46 V |
| lvt inverters, 1.5 um holds, ref at 10 um | 5.77 | 2.40 | 2.23 | rises to 1.67 V |
| and 72 kohm feedback | 5.78 | 2.40 | 2.44 | peaks at 0.86 V |
| and 94 kohm feedback (kept) | 5.79 | 2.40 | 2.52 | peaks at 0.27 V |
| and 117 kohm feedback | 8.79 | 2.40 | 2.58 | peaks at 0.06 V |

## Results

Schematic, `signoff sim signoff/robslip.toml clk_rx_idle --corner CORNER` on commit 78f0061, and with `--corner slow --at temp=-40` for the crossing. The slice's idle current before the change is that of the CI run of commit 18812f7.

| Corner | idle_edges | stopped_edges | start_periods | Restart from low, from high (periods) | present falls after a stop low, high (ns) | Idle current (uA), before / after |
|---|---|---|---|---|---|---|
| typical | 0 | 0 | 2.73 | 4.23, 2.71 | 1.57, 1.58 | 1431 / 1653 |
| slow | 0 | 0 | 3.80 | 4.32, 3.80 | 2.08, 2.08 | 1229 / 1357 |
| fast | 0 | 0 | 2.66 | 3.16, 2.65 | 1.14, 1.16 | 1800 / 2154 |
| ss, 1.71 V, -40 C | 0 | 0 | 5.79 | 5.30, 5.79 | 2.40, 2.41 | not run / 919 |

The rows clk_rx_idle_edges, clk_rx_stop_edges and clk_rx_start hold at every corner and at the crossing. The noise at the pad was 40.9, 46.4, 36.2 and 43.0 mV peak to peak. The fast corner, where the lvt inverters have the most gain, gave no idle edge. The start at the locked corners is set by the squelch as before and is unchanged to 0.01 periods. At the crossing the start leaves 0.21 periods, and p1 drifts across mid-rail about 0.1 ns after present falls in the stop low, against 0.4 to 0.6 ns at the locked corners before the change, so the cold end remains the tight case of both. p1's drift at the locked corners was not measured after the change.
