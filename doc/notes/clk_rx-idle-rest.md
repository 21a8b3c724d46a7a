# clk_rx rest without a forwarded clock

## Failure

While the far die is off, held in reset with its clock stopped, or has its clock driver disabled, the clock pad rests at one level. An operating point of the receive slice with both pads undriven (typical, schematic) gave ck_out at 0.86 V, p1 and n1 at 0.83 V and 2.2 mA from the supplies. In silicon, noise at a mid-rail node with that gain makes random edges, which clock div2 and the tree and reach the logic's clock-present detector as a clock.

## Cause

clk_rx compares the pad with its own mean (doc/notes/clk_rx-duty-cycle.md). With the pad still, ref follows it, the pair is balanced, the coupling capacitors pass nothing and the self-biased inverters settle at their trip points. The circuit has no state that means "no clock". In `benches/clk_rx_idle.sp` the clk_rx of commit 7e4b3a4 turned 36 to 47 mV peak to peak of noise on the pad into 8 to 15 ck_out edges in 30 ns of idle windows (table below).

## Design

A squelch detects the forwarded clock on the pad against the pad's own mean and gates ck_out through a latch-based clock gate.

| Part | Devices | Function |
|---|---|---|
| Levels | 1.57/60.4 kohm divider from vdd (pad_up), 5.5/198 kohm divider with 0.2 pF (mean_up), 5.5 kohm with 0.2 pF (mean) | pad_up is the pad lifted by 45 mV, mean_up the pad's mean lifted by 45 mV (typical, scaled with vdd), mean the pad's mean |
| Comparators | two PMOS pairs of 16/0.3 um on 280 uA tails, lvt mirrors of 4/0.5 um | out_up is high while the pad is above mean_up, out_down while pad_up is below mean |
| Holds | lvt pump of 4/0.15 um, 20 fF MIM and about 2 uA of refill per comparator | hold_up and hold_down are emptied by their comparator's pulses and refill in about 10 ns once they stop |
| present | NOR of hold_up and hold_down | high only while both polarities are seen |
| Clock gate | transmission-gate latch, transparent while p1 is high | enable follows present only while ck_out is low |
| Output | NOR of p1 and disable, 3 um NMOS and two 8.5 um PMOS in series, with its twin on n1 | ck_out rests low while disable is high |

A clock at the normal swing (about 0.23 V peak to peak at the pad) drives both comparators every period, so both holds stay empty and enable rises. Noise below the squelch level reaches neither threshold. A step of the idle level, when the driver changes between holding the pad low and high, drives only one comparator until the means have followed it, so it does not open the gate. The latch changes enable only while p1 is high, when ck_out is already low whatever disable is, so a change of the squelch never shortens a pulse, and while the clock runs disable stays low and the gate adds no duty-cycle error beyond that of the NOR's drive.

The thresholds are resistor ratios, so they follow vdd and not the sheet corner. Each sits 45 mV from the mean at typical and 43 mV at slow. Noise of 50 mV peak to peak reaches 25 mV from the mean, and a clock of 0.23 V peak to peak about 110 mV. The comparators' offset under mismatch was not simulated in the idle deck. An estimate from the kit's A_VT (5.86 mV um) gives about 4 mV of sigma for each pair.

The benches that start clk_rx running (the lane, the blocks bench's clock decks and `benches/clk_rx_duty.sp`) set the squelch open as well: hold_up and hold_down at 0 V, enable high and disable low (`state nodes for .ic` in spice/clk_rx.sp).

## Testbench

`benches/clk_rx_idle.sp` drives the clock pad through the tx_driver at its default code and the package model into the receive slice (rx_slice, deskew code 64, skp low). The driver holds the pad low to 20 ns and at its high level to 45 ns, and then sends the forwarded clock. Noise is added on the pad through 1 kohm from a seeded PWL (`tests/cases/clk_rx_idle_noise.sp`, written by `benches/clk_rx_idle_noise.py`: uniform levels every 100 ps, 1.42 V peak to peak at the source, 40 mV at the pad at typical). ck_out edges are counted from 5 to 20 ns and from 30 to 45 ns (idle_edges). start_periods counts forwarded clock periods from the first clock edge at the pad to the first ck_out rise after which every period is 0.9 to 1.1 ns with a high time of 0.4 to 0.6 ns. idle_current_ua is the receive slice's current from vdd and vddq, averaged over both idle windows. A run takes about 6 minutes on one core.

## Results

Schematic, `signoff sim signoff/robslip.toml clk_rx_idle --corner CORNER` for the new clk_rx. The old clk_rx (commit 7e4b3a4) was run in the same deck at each corner, with its subcircuit put in place of the new one in the deck's cell file.

| Corner | Noise at the pad, new (mV p-p) | Idle edges, old / new | Start (periods), old / new | Idle current (uA), old / new |
|---|---|---|---|---|
| typical | 40.9 | 13 / 0 | 0.80 / 2.73 | 1333 / 1433 |
| slow | 46.4 | 8 / 0 | 1.82 / 3.80 | 1099 / 1228 |
| fast | 36.2 | 15 / 0 | 0.70 / 2.66 | 2002 / 1800 |

The rows clk_rx_idle_edges (at most 0) and clk_rx_start (at most 6 periods) hold these figures. The squelch's two comparators take about 0.55 mA, in idle and while running, but the slice's idle current moves by only -0.20 to +0.13 mA, since the line and the tree behind ck_out no longer switch.

Schematic, `signoff sim signoff/robslip.toml clk_rx_duty --corner CORNER --samples 0`, before (commit 7e4b3a4) and after:

| Corner | Duty-cycle error at ck_out (%) | At ck (%) | Delay pad to ck_out (ps) | clk_rx power (mW) |
|---|---|---|---|---|
| typical | -0.13 / 0.33 | -1.41 / -1.64 | 227 / 239 | 1.40 / 2.45 |
| slow | 0.13 / 0.82 | -1.68 / -1.96 | 297 / 311 | 1.20 / 2.09 |
| fast | 0.04 / 0.53 | -0.48 / -0.40 | 165 / 174 | 1.74 / 3.02 |

Over 10 mismatch samples at typical (`signoff sim signoff/robslip.toml clk_rx_duty --corner typical --samples 10`) the duty-cycle error at ck_out has a mean of 0.30% and a sigma of 0.235%, so the mean less 3 sigma is -0.41% and the mean plus 3 sigma 1.00% (before: -0.76% and 0.42%, sigma 0.20%). The row clk_rx_duty_mismatch holds this within 2%. The same samples give a sigma of 1.72% at ck, against 0.97% before. clk_rx's own figure hardly moved, and the added devices change the mismatch draws of the deskew line and clk_buf, which follow clk_rx in the netlist, so the two figures at ck come from different draws of those blocks.

## Notes

The series PMOS of the NOR and its extra drain load move the duty cycle. With 8 um each, clk_rx_duty gave 0.13%, 0.55% and 0.35% at ck_out but -1.94%, -2.36% and -0.64% at ck (typical, slow, fast). With 9 um at typical in a copy of the deck whose squelch started closed, ck_out gave 0.43% and ck -0.94%. 8.5 um was kept.

The first comparators had regular-vt mirrors of 2/0.5 um. At slow, with the pad held at 0 V, the mirror needed 0.93 V of gate voltage and left the pair 0.09 V of drain voltage, so both comparator outputs rested near 0.9 V and the squelch stood open in idle (2 ck_out edges in an earlier version of the idle deck at slow). With 92 uA tails and 0.4 pF on each mean, a clock that followed the driver's high level took 12 periods at typical to open the squelch, because the comparator outputs reached only 0.3 to 0.8 V in the first periods. The 280 uA tails and 0.2 pF means brought this to 2.7 periods in a copy of the typical pad waveform, and to 3.8 periods at slow.

The release of the squelch after the clock stops was not simulated. The 2 uA refill of a 20 fF hold sets it near 10 ns, after which the gate holds ck_out low from the next high phase of p1. Simulated later, this release came too late and the gate could miss it; doc/notes/clk_rx-stop.md gives that failure and the hold, present and gate that replaced these.

Started from a clock, the lane at typical (`signoff sim signoff/robslip.toml lane --corner typical`, schematic, div2 and skip_sel extracted) compared 280 PRBS7 bits with no error, with 18 aligned words, 13.38 ns of latency, an eye of 167.0 mV and 0.977 UI, 7.07 pJ/bit and a smallest tree margin of 267 ps. Its blocks part gave clock path delays of 1943 ps (rise) and 1930 ps (fall) at deskew code 0. The fall delay differs by 20.1 ps from the committed parameter file of the corner, so the parameter files must be regenerated with `make params`.
