# robslip

robslip is one bit of a forwarded-clock die-to-die link on SKY130 at 1.8 V with a 0.5 V driver
rail. A low-swing NMOS-over-NMOS driver sends 2 Gb/s NRZ data and its half-rate 1 GHz clock over
6 mm of organic package trace. The receiver terminates both lines to ground, slices the data on
both clock edges with two StrongARM comparators and deserialises it through a transistor 1:2
flip-flop tree to 8 bits at 250 MHz. Word alignment slips the 500 MHz divided clock by 2 UI with
a skip circuit (a break-before-make choice between ck2 and its complement), so the deserialiser
keeps one fixed, short latency for every alignment. The final 8:16 step, the bit swap and the
training loops belong to the logic, which is not built yet.

```
 TX die                     package (coupled pair)                 RX die
 din  -> tx_driver -> pad ==== 6 mm, 50 ohm ==== pad -+- rx_term
                                                      +----------------------> strongarm x2 (ck rise, ck fall)
 ckin -> tx_driver -> pad ==== 6 mm, 50 ohm ==== pad -+- rx_term                   |  inn = vref
                                                      +-> clk_rx -> deskew_line -> clk_buf -> ck, ckb
 vddq -> vref_div -> vref                                                            |
 ck -> div2 -> ck2, ck2b -> skip_sel (skp) -> ck2s -> demux12 x2 (500 MHz)
    ck2s -> clk_buf -> ck2s_n -> div2 -> ck4 -> demux12 x4 (250 MHz) -> q0..q7 in serial order
```

## Results

Every figure is from a transistor-level schematic simulation in ngspice with the SKY130 models
(no layout is extracted yet), at the typical corner (tt, 1.8 V, 0.5 V, 27 C) unless stated.

The run is `bash .ci/run` on a clean clone of commit 3603c50, which ran `make test` and then
`signoff run signoff/robslip.toml` on 8 cores. Its verdict was SIGNOFF OPEN: every row below is
met, and the rows that wait for the logic and the model are listed in `signoff/pending`.

| Figure | Typical | Slow | Fast | Limit |
|---|---|---|---|---|
| PRBS7 errors, bits compared (lane) | 0 of 280 | 0 of 280 | 0 of 280 | 0, at least 254 |
| Eye height at the slicer input (lane) | 163.7 mV | 168.3 mV | 159.1 mV | at least 100 mV at slow |
| Eye width at the slicer input (lane) | 0.971 UI | 0.965 UI | 0.954 UI | at least 0.55 UI at slow |
| Energy per bit, every supply (lane) | 6.33 pJ | 5.54 pJ | 6.77 pJ | at most 14 pJ at typical |
| Deskew code used, sample offset from the eye centre (lane) | 82, -0.020 UI | 58, -0.014 UI | 48, +0.005 UI | |
| CPU time of the lane transient (lane) | 2.01 s/bit | 1.77 s/bit | 2.37 s/bit | |
| Deskew step, largest (blocks) | 15.6 ps | 23.4 ps | 9.7 ps | at most 30 ps |
| Deskew range (blocks) | 1494 ps | 2268 ps | 945 ps | at least 500 ps |
| Skip slip, 12 toggles (skip) | 1.9993 to 2.0007 UI | 1.9992 to 2.0008 UI | 1.9994 to 2.0007 UI | 1.95 to 2.05 UI |
| Shortest phase of ck2s across skips (skip) | 0.994 ns | 0.988 ns | 0.999 ns | at least 0.4 ns |
| Slicer offset, mean and 3 sigma of 10 samples (slicer) | -15.5 to 18.3 mV | | | within 25 mV |
| Package loss at 1 GHz (channel, model of the trace) | 2.50 dB | | | 2.4 to 2.6 dB |
| CI wall time, `bash .ci/run` | 27.0 min | | | |

The lane simulates 366 bits a corner (183 ns): 44 ns of settling in which skp rises at 12 ns and
falls at 24 ns, then 35 words of the 1:8 tree read on the falling edge of ck4, of which 280 bits
are compared with the PRBS7 sent, at any rotation. A short run proves no low error rate, and
ngspice's devices add no noise in a transient. The deskew code is not yet found by the logic: the
bench measures the clock path at code 0 against the data crossings at its own corner and adds the
delay that the deskew code table of the same corner gives, to place the sample at mid-UI. The
sample offset checks that placement against the eye centre of the lane itself.

Energy counts the transmit pre-drivers and legs of both drivers (vdd and vddq), the whole
receiver with its clock path, and the reference divider. At typical the transmit side takes
5.9 mW and the receive side 6.7 mW. `doc/eye_typical.png` and `doc/eye_slow.png` show the slicer
input of this run, and `doc/channel_loss.png` the package model.

## Blocks

| Block | File | Function |
|---|---|---|
| tx_driver | spice/tx_driver.sp | pre-driver and eight NMOS-over-NMOS legs on vddq, most of each leg res_high_po; the default code (six legs) gives 50 ohm |
| rx_term | spice/rx_term.sp | five res_high_po units in parallel, 50 ohm to ground |
| vref_div | spice/vref_div.sp | res_high_po 3:1 divider, vref = vddq/4, 7.7 pF of MIM |
| clk_rx | spice/clk_rx.sp | PMOS-input receiver with its threshold taken from the clock pad's own mean |
| deskew_line | spice/deskew_line.sp | inverter stages loaded by binary groups of identical switched MIM units, 128 codes |
| clk_buf | spice/clk_buf.sp | complementary clocks with matched edges |
| strongarm | spice/strongarm.sp | PMOS-input StrongARM, evaluates while clk is low |
| sr_latch | spice/sr_latch.sp | NAND latch holding each decision for a clock period |
| dlatch, dff | spice/dlatch.sp, spice/dff.sp | transmission-gate latch and flip-flop |
| demux12 | spice/demux12.sp | 1:2 demux, master-slave and master-slave-master paths |
| div2 | spice/div2.sp | static divide-by-two with matched complementary outputs |
| skip_sel | spice/skip_sel.sp | two-flip-flop synchroniser and break-before-make clock switch |

The skip follows the skip circuit without retiming at the clock rate of "A 2.488 Gb/s 1:4/1:16
Demultiplexer: an Experience on the Design of High-Speed Digital GaAs ICs" (F. S. Correra,
T. Abrão), section III. Here the selector is break-before-make, with each enable clocked on the
falling edge of the clock that it gates, so both directions of skp give one clean 2 UI slip.

`spice/tx_slice.sp` and `spice/rx_slice.sp` connect the blocks. The package is the project's own
model, `benches/package_trace.sp`: two coupled RLGC ladders of 24 sections with skin and
dielectric branches, 2.5 dB at 1 GHz, k = 0.08 and 6% capacitive coupling, and 150 fF of pad and
ESD at each end. Sizing comments cite the gm/ID and delay tables in `tables/`, which
`tables/generate.py` writes from ngspice at the three corners.

## Use

Two commands do the whole set-up on a fresh machine, from the repository's root with the
project's `../shared` folder beside it:

```
make lane     # the whole transistor lane at the typical corner (about 20 minutes on one core)
make test     # unit tests, then signoff run signoff/robslip.toml
```

`make lane CORNER=slow` runs another corner, and `make skip`, `make channel`, `make slicer` and
`make blocks` run one bench. The figures of a run are printed and kept, with its decks and logs,
under `build/signoff/`. `bash .ci/run` installs what the tests use, runs `make test`, fails unless
the verdict is SIGNOFF PASS or SIGNOFF OPEN, and prints `signoff/pending`.

The project needs these tools, which it does not install: ngspice 45 with the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. signoff runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/robslip.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.

## Benches

| Bench | File | Figures |
|---|---|---|
| lane | benches/lane.py lane | the whole lane on transistors: prbs_errors, prbs_bits, eye_height_mv, eye_width_ui, energy_pj_per_bit |
| blocks | benches/lane.py blocks | deskew line over all 128 codes: delay_step_ps, delay_range_ps |
| skip | benches/skip.sp | slip_ui for each of 12 skp toggles, min_pulse_ns |
| slicer | benches/slicer.sp | offset_mv, over 10 mismatch samples |
| channel | benches/channel.sp | loss_db, fext_db, next_db |

The decks in `benches/blocks/` characterise single blocks while designing. They are not part of
sign-off.

## Documents

`doc/design_review.rst` keeps the review of the plan, `doc/timing.rst` the capture budget of the
tree, and `doc/notes/` one note for each design failure met, with its cause and fix.
`doc/channel_loss.png` is generated by `doc/plots/channel_loss.py`, and the eye plots by
`doc/plots/eye.py` from a lane run's folder.
