# robslip

robslip is one bit of a forwarded-clock die-to-die link on SKY130 at 1.8 V with a 0.5 V driver
rail. A low-swing NMOS-over-NMOS driver sends 2 Gb/s NRZ data and its half-rate 1 GHz clock over
6 mm of organic package trace. The receiver terminates both lines to ground, slices the data on
both clock edges with two StrongARM comparators and deserialises it through a transistor 1:2
flip-flop tree to 8 bits at 250 MHz. Word alignment slips the 500 MHz divided clock by 2 UI with
a skip circuit (a break-before-make choice between ck2 and its complement), so the deserialiser
keeps one fixed, short latency for every alignment. The logic (SystemVerilog in `rtl/`) carries
eight data lanes on the one forwarded clock (a LANES parameter, eight in the product), makes each
lane's final 8:16 step with its bit swap, slip and half-word phase into a 128-bit word at 125 MHz,
trains the shared deskew code and alignment, and checks PRBS7 on every lane. A bit-by-bit C++ model in `model/` runs two dies, each around its own Verilated copy
of the logic, with every parameter taken from block simulations at the corner being run, and the
transistor lane then applies the codes that the logic found on the model. The model also
estimates eight data lanes on the one forwarded clock from the single lane's block parameters
(`robslip_lanes`, with drawn skews, offsets and the neighbours' crosstalk), and the blocks bench
estimates their energy from the transistor lane's power split by block, with the clock path
counted once and a clock spine added. The datasheet is `doc/datasheet.rst`.

```
 TX die                     package (coupled pair)                 RX die
 din  -> tx_driver -> pad ==== 6 mm, 50 ohm ==== pad -+- rx_term
                                                      +----------------------> strongarm x2 (ck rise, ck fall)
 ckin -> tx_driver -> pad ==== 6 mm, 50 ohm ==== pad -+- rx_term                   |  inn = vref
                                                      +-> clk_rx -> deskew_line -> clk_buf -> ck, ckb
 vddq -> vref_div -> vref                                                            |
 ck, ckb -> div2 -> ck2, ck2b -> skip_sel (skp) -> ck2s -> demux12 x2 (500 MHz)      (drawn, extracted)
    ck2s -> clk_buf -> ck2s_n, ck2s_p -> div2 -> ck4 -> demux12 x4 (250 MHz) -> q0..q7 in serial order
```

## Results

Every transistor figure is from ngspice with the SKY130 models, on the schematic netlists of
every block but div2 and skip_sel, which are simulated as extracted from their drawn layout
(tagged "schematic, clock extracted" below). The other figures are from the model with the logic,
the Icarus reset test or the OpenROAD flow, as the table says, and `doc/datasheet.rst` gives them
with their terms. The figures below are from the merged design of the cold-end work (clk_rx with
low-threshold self-biased inverters, the double-tail slicer, the resized div2 and code_latch), and
all but one row come from `bash .ci/run` on a clean clone of commit 534eb1c (empty HOME,
`../shared` beside it), which exited 0 after 2,428 s: signoff/clock.toml SIGNOFF PASS, and
signoff/robslip.toml SIGNOFF OPEN with 44 of 46 rows met (the two flow rows in
`signoff/pending` open) and 3 of 3 planted faults caught. A second run on edcf0a3 (documents
changed only) gave the same verdicts and figures in 1,967 s, and `doc/datasheet.rst` is generated
from it. The row of the lane trained at one end of the range and run at the other comes from
the lane bench run outside CI with `signoff sim ... --at` on commit f8daea4 (the same circuits).

| Figure | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 errors, bits compared (lane) | 0 of 280 | 0 of 280 | 0 of 280 | 0, at least 254 | schematic, clock extracted |
| Words equal to those sent, trained alignment (lane) | 18 | 19 | 17 | at least 8 | schematic, clock extracted, and logic |
| Latency, worst of 16 alignments, 1.6 ns of clk_hw insertion assumed (lane) | 13.97 ns | 14.16 ns | 13.85 ns | at most 24 ns | schematic, clock extracted, and logic |
| Eye height at the slicer input (lane) | 167.2 mV | 170.5 mV | 154.0 mV | at least 100 mV at slow | schematic, clock extracted |
| Eye width at the slicer input (lane) | 0.978 UI | 0.972 UI | 0.960 UI | at least 0.55 UI at slow | schematic, clock extracted |
| Decision against the eye centre, aperture counted (lane) | -0.042 UI | -0.013 UI | -0.005 UI |  | schematic, clock extracted |
| Model eye height error against the lane | 0.8% | 1.5% | 3.6% | within 20% | model |
| Model eye width error against the lane | 1.1% | 0.2% | 0.7% | within 20% | model |
| Energy per bit, every supply (lane) | 7.46 pJ | 6.49 pJ | 8.69 pJ | at most 14 pJ at typical | schematic, clock extracted |
| Timing margin at 1e-12, estimate (blocks) | 0.560 UI | 0.518 UI | 0.628 UI | at least 0.3 UI (stretch) | model |
| Eight lanes on one clock path, timing margin at 1e-12 of the worst lane, estimate (blocks) | 0.524 UI | 0.490 UI | 0.599 UI |  | model |
| Eight lanes on one clock path, energy per bit at 16 Gb/s with a clock spine, estimate (blocks) | 3.18 pJ | | |  | schematic power, clock extracted, estimated spine wire |
| Random jitter of the clock path at the trained code (blocks) | 1.00 ps rms | 1.49 ps rms | 0.71 ps rms |  | schematic |
| vdd change after training to 0.3 UI of margin (blocks) | 33 mV | 21 mV | 71 mV |  | model |
| Slicer resolution (blocks) | 0.5 mV | 2.0 mV | 0.9 mV | at most 5 mV (project row slicer_resolution) | schematic |
| Word alignment, worst of 16 offsets, eight lanes (blocks) | 17 word clocks | 17 word clocks | 17 word clocks | at most 64 | model with the eight-lane logic |
| Deskew time, eight lanes (blocks) | 2387 word clocks | 2374 word clocks | 2397 word clocks |  | model with the eight-lane logic |
| Latency, worst of eight lanes and 16 offsets, 1.6 ns of insertion (blocks) | 14.01 ns | 14.22 ns | 13.85 ns |  | model with the eight-lane logic |
| Tree capture margin, smallest (blocks) | 290 ps | 191 ps | 351 ps | at least 150 ps (project row tree_margin) | schematic, clock extracted |
| Timing parameters, largest change against the committed files (blocks) | 0 ps | 0 ps | 0 ps | at most 3 ps (project row params_change) | schematic, clock extracted |
| Levels, largest change against the committed files (blocks) | 0 mV | 0 mV | 0 mV | at most 1 mV (project row params_level_change) | schematic, clock extracted |
| clk_rx duty-cycle error, nominal (clk_rx_duty) | 0.81% | 1.00% | 0.89% | within 2% (project row clk_rx_duty) | schematic, clock extracted |
| Clock path duty-cycle error at ck, code 64 (clk_rx_duty) | -1.75% | -2.54% | -0.62% |  | schematic, clock extracted |
| ck_out edges with no forwarded clock, pad noise (clk_rx_idle) | 0 | 0 | 0 | none (project row clk_rx_idle_edges) | schematic |
| ck_out edges while a running clock is stopped low or high, pad noise (clk_rx_idle) | 0 | 0 | 0 | none (project row clk_rx_stop_edges) | schematic |
| present's fall after a stop low, high (clk_rx_idle) | 1.57, 1.58 ns | 2.08, 2.08 ns | 1.14 ns after a stop low |  | schematic |
| Forwarded clock periods until ck_out runs (clk_rx_idle) | 2.73 | 3.80 | 2.66 | at most 6 (project row clk_rx_start) | schematic |
| Receive slice current with no forwarded clock (clk_rx_idle) | 1653 uA | 1357 uA | 2154 uA |  | schematic |
| Code bits' spread at the deskew line, 300 ps of input skew (code_latch) | 0.95 ps | 6.87 ps | 6.50 ps | at most 10 ps (project row code_spread) | schematic |
| vref error from mid-swing (blocks) | 0.19 mV | 0.54 mV | -1.36 mV | within 5 mV (vref_div target) | schematic |
| Deskew step, largest (blocks) | 15.6 ps | 23.4 ps | 9.7 ps | at most 30 ps | schematic |
| Deskew range (blocks) | 1494 ps | 2268 ps | 945 ps | at least 500 ps | schematic |
| Shortest phase of ck2s across skips (skip) | 0.998 ns | 0.992 ns | 0.991 ns | at least 0.4 ns | extracted |
| Crossing skew of ck2 and ck2b at the skip_sel inputs (skip) | 2.42 ps | 4.86 ps | 3.06 ps | at most 10 ps | extracted |
| CPU time of the lane transients (lane) | 2.01 s/bit | 1.74 s/bit | 2.58 s/bit |  | schematic, clock extracted |
| Skip slip, 12 toggles (skip) | 1.9997 to 2.0008 UI | 1.9990 to 2.0011 UI | 1.9994 to 2.0006 UI | 1.95 to 2.05 UI | extracted |
| Slicer offset, mean and 3 sigma of 10 samples (slicer) | -11.6 to 14.7 mV | | | within 25 mV | schematic |
| clk_rx duty-cycle error, mean and 3 sigma of 10 samples (clk_rx_duty) | 0.06% to 1.39% | | | within 2% (project row clk_rx_duty_mismatch) | schematic, clock extracted |
| Duty-cycle error at ck, sigma of 10 samples (clk_rx_duty) | 1.07% | | | | schematic, clock extracted |
| Slicer resolution, timing margin and eight-lane margin at ss, 1.71 V, -40 C (blocks) | | 1.6 mV, 0.457 UI, 0.423 UI | | at most 5 mV (project row slicer_resolution_cold) | schematic, clock extracted; model |
| Slicer offset and duty mismatch at ck, the blocks bench's own 10 samples, 3 sigma (blocks) | 13.1 mV, 3.21% | 14.2 mV, 5.18% | 12.4 mV, 1.90% | | schematic; 11.8 mV and 5.26% at the cold crossing |
| Drift table against a fresh run, corner's point and 46 C, 1.755 V (blocks) | 0.0, 1.2 ps | 0.0, 2.0 ps | 0.0, 2.2 ps | at most 3 ps (project rows drift_table_change, drift_interpolation) | schematic, clock extracted |
| Change after training to 0.3 UI, training anywhere in the range: temperature alone, vdd alone (robslip_margin) | 63.6 C, 22.1 mV | 66.7 C, 14.5 mV | 64.6 C, 38.7 mV | | model |
| Least margin over the range, training and running anywhere in it (robslip_margin) | -1.18 UI | -1.62 UI | -0.89 UI | retraining needed | model |
| Lane trained at ss, 105 C, 1.71 V and run at -40 C, 1.71 V; and at -40 C, 1.89 V: PRBS7 errors, words equal at the trained alignment (lane at slow with --at, commit f8daea4 and again on edcf0a3, outside CI) | | 0 of 280, 19 of 19; 0 of 280, 0 of 19 (three bits from the trained framing) | | | schematic, clock extracted; doc/corners.rst |
| Package loss at 1 GHz (channel) | 2.50 dB | | | 2.4 to 2.6 dB | model of the trace |
| Logic bench link cases, failures (41 one-lane and 57 eight-lane cases a corner) | 294, 0 | | | at least 18, 0 | model with the logic |
| Training testbench cases, failures (eight lanes) | 71, 0 | | | 0 failures (project row logic_train_failures) | Verilator |
| Reset test, unknown and wrong of checked output bits (eight lanes) | 0 and 0 of 291 | | | 0, at least 48 | Icarus |

The flow bench routes the eight-lane logic once on four cores and times it at the sky130hd
ss 100 C 1.60 V and ff -40 C 1.95 V Liberty corners, with parasitics from OpenRCX and a 5% derate
early and late. The figures are from the CI run of 534eb1c, equal to those of 18812f7 (the logic
has not changed since). Every internal path meets at both corners.
The one negative slack is the word_clk port at slow: clk_hw reaches the eight lanes' 407 sinks
through three levels of clkbuf_16, so the port's divider copy leaves late against the 2.4 ns that
the constraints give it. Both that row and flow_clock_insertion are listed in `signoff/pending`,
with the four recorded routes in `doc/notes/logic-eight-lanes-flow.md`. The word bits carry the
word register's setup multicycle of two, since it loads on every second clk_hw edge.

| Flow figure | Slow | Fast | Limit |
|---|---|---|---|
| Worst setup slack, clk_hw at 4 ns | -0.591 ns (the word_clk port, listed) | 1.275 ns | at least 0 |
| Worst hold slack | 0.325 ns | 0.116 ns | at least 0 |
| clk_hw insertion to the word register | 1.555 ns (listed) | 0.625 ns | at most 1.0 ns at slow (project row flow_clock_insertion) |
| Spread of dly's seven bits at the ports | 276 ps | 111 ps | at most 300 ps at slow (project row flow_dly_spread) |
| dly's latest arrival, the word_clk port's earliest fall | 5.243 ns, 6.698 ns | 1.916 ns, 4.990 ns | arrival before the fall |
| Detailed-route violations, unconstrained endpoints | 0, 0 | | 0, 0 (project row flow_unconstrained) |
| Maximum-delay path ends, routed handshake data flops | 155, 155 | | equal |
| Cells, core area | 13,946, 299,778 um2 | | |
| Time of the flow bench | 1,721 s of wall time and 3,112 CPU s in its flow steps (detailed route 571 s and 1,918 CPU s, global route 359 s and 581 CPU s) beside the lanes in the run of 534eb1c; about 2,130 s and 5,000 CPU s in the run of 18812f7; the eight-lane route before CI took 1,830 s and 5,313 CPU s (flow/run.py on commit 65d966c) | | |

Each corner's lane runs two transistor transients side by side. The PRBS run settles for 50 ns,
in which skp toggles as often as the trained slips ask, and then compares at least 254 bits of
PRBS7 (taken at any rotation) and replays its tree outputs through the Verilated rx_word under the
trained swap and half-word phase, counting 16-bit words equal to those sent with no rotation. The
latency run steps skp through all four skip states, and `lane_words` replays each under both swap
settings and both half-word phases, so the latency row is the worst of all 16 alignments (1.6 ns of
logic clock insertion is assumed, the eight-lane route's 1.569 ns at slow rounded up). A short run proves no low error rate, and ngspice's devices
add no noise in a transient. The model's eye is measured on its own superposition of the
transistor pulse and crosstalk responses, with the same eye measurement as the transistor eye.

The logic bench runs the model's 41 one-lane cases on each of the parameter files in `tests/cases/`, which `make params` writes from the blocks bench at each corner; the lane trains on the same files. The
cases cover every offset, alignment and deskew that never succeed, the forwarded clock absent and
stopping, the far die late and early, reset in mid-training, the eye at either end of the code
range, the training word starting mid-sweep, two and four equal runs, the dies 100 ppm apart, the
retrain timer during PRBS7, an override, retraining after a drift, and a drift across the supply
and temperature range without retraining, which reports where errors begin. `make model-speed`
gave 1.86 million simulated bits per CPU second on its fixed case (model, typical parameters).
The model also runs 57 cases on the eight-lane build of the logic at each corner: the 16 offsets,
lanes skewed across the skew budget, a dead lane, a lane at a bit error rate of 1e-3, a lane a UI
late and a lane a UI early at each offset, lanes two codes apart at either end of the code range,
and forwarded clock gaps shorter than the clock-present detector's window before and after up,
with `present` driven as clk_rx drives it (the one-lane build runs the gaps too). The logic bench
also runs the eight-lane training testbench (71 cases) and the reset test. In the run above all
98 link cases a corner passed, in 22.7, 19.2 and 19.7 CPU s at typical, slow and fast.

Four planted faults, each a patch applied to a copy by signoff, were caught in the run of 534eb1c
(the clock configuration's one and the lane's three, 309 s for the lane's): vref_wrong_tap left
the logic unable to align (7,500 word clocks at every corner), slicer_pair_width, whose context
lines follow the double-tail slicer, gave 78.3 mV of 3-sigma offset, and limiter_jumps failed 3
logic cases.

| Fault | Patch | Check that fails |
|---|---|---|
| vref divider strung from the wrong end | tests/faults/vref_wrong_tap.patch | align_word_clocks (blocks bench, model with the logic) |
| slicer input device on inn narrower than on inp | tests/faults/slicer_pair_width.patch | slicer_offset (slicer bench) |
| deskew code limiter takes a decrease in one step | tests/faults/limiter_jumps.patch | logic_failures (logic bench) |
| supply labels of the drawn clock cells swapped | tests/faults/layout_rail_labels.patch | lvs (clock configuration) |

The run of 534eb1c took 2,428 s of wall time on 8 cores, over the 30 minutes aimed at: the model
build and unit tests, then the spec stage in 2,006 s, ended by the flow, and the faults in 309 s.
Its CPU by bench, from each bench's own count where it prints one (blocks_cpu_s, lane_cpu_s for
the lane transients), from ORFS's logs for the flow, and otherwise sampled from /proc every 3 s
from the start of the sign-off runs (a process that ended between two samples lost up to 3 s):
blocks 1,413, 1,110 and 1,392 s at typical, slow and fast and 1,135 s at the ss, 1.71 V, -40 C
crossing (5,050 s, with their own mismatch samples), lane 1,091, 961 and 1,332 s (3,384 s), the
flow 3,112 s in its flow steps, clk_rx_idle 1,268 s, clk_rx_duty 493 s, skip 165 s in each
configuration, slicer 106 s, code_latch 102 s and logic 35 s, and under the planted faults
vref_wrong_tap 1,449 s, slicer_pair_width 86 s and limiter_jumps 22 s, about 15,400 CPU s in all.
That CPU alone needs 32 minutes on 8 cores. The machine ran close to its 23 GB of memory: a
five-code clock-path run holds 1.5 GB and a lane transient 1.2 GB, and MemAvailable fell to
4.0 GB in that run. The earlier record, run of 18812f7 with the design before the cold-end work:
3,240 s of wall time and about 19,400 CPU s.

`doc/corners.rst` gives the crossed corners, run outside CI: the die crossings through
`signoff sim ... --at`, and the passive and rail crossings with `make crossed`. `make plots`
draws the eyes at the three corners with the model's beside them (`doc/eye_typical.png`,
`doc/eye_slow.png`, `doc/eye_fast.png`), the bathtub, margin scans and slicer resolution at slow
(`doc/bathtub_slow.png`, `doc/margin_scan.png`, `doc/slicer_resolution.png`), the training trace
(`doc/training_trace.png`), the deskew code table (`doc/deskew_codes.png`) and the package model
(`doc/channel_loss.png`), each naming the run it was drawn from; those in the tree are from the run
named above.

## Blocks

| Block | File | Function |
|---|---|---|
| tx_driver | spice/tx_driver.sp | pre-driver and eight NMOS-over-NMOS legs on vddq, most of each leg res_high_po; the default code (six legs) gives 50 ohm |
| rx_term | spice/rx_term.sp | six legs of one res_high_po unit over an always-on NMOS, as in the driver legs, 50 ohm to ground |
| vref_div | spice/vref_div.sp | res_high_po 3:1 divider, vref = vddq/4, 7.7 pF of MIM |
| clk_rx | spice/clk_rx.sp | PMOS pair against the clock pad's own mean, coupled through MIM into self-biased inverters so that offset and threshold mismatch leave the duty cycle, and a squelch on both sides of the pad's mean whose clock gate holds ck_out low while no clock arrives, closes as soon as the squelch's verdict (present, also sent to the logic) falls and opens with p1 |
| deskew_line | spice/deskew_line.sp | inverter stages loaded by binary groups of identical switched MIM units, 128 codes |
| code_latch | spice/code_latch.sp | a pair of latches for each deskew code bit, open while word_clk is low, so the seven bits reach the line together at word_clk's fall |
| clk_buf | spice/clk_buf.sp | complementary clocks with matched edges |
| strongarm | spice/strongarm.sp | PMOS-input double-tail comparator (a StrongARM input stage into a precharged latch stage), evaluates while clk is low |
| sr_latch | spice/sr_latch.sp | NAND latch holding each decision for a clock period |
| dlatch, dff | spice/dlatch.sp, spice/dff.sp | transmission-gate latch and flip-flop |
| demux12 | spice/demux12.sp | 1:2 demux, master-slave and master-slave-master paths |
| div2 | spice/div2.sp, layout/clock.py | static divide-by-two on ck and ckb with matched complementary outputs, drawn |
| skip_sel | spice/skip_sel.sp, layout/clock.py | two-flip-flop synchroniser and break-before-make clock switch, drawn |

The skip follows the skip circuit without retiming at the clock rate of "A 2.488 Gb/s 1:4/1:16
Demultiplexer: an Experience on the Design of High-Speed Digital GaAs ICs" (F. S. Correra,
T. Abrão), section III. Here the selector is break-before-make, with each enable clocked on the
falling edge of the clock that it gates, so both directions of skp give one clean 2 UI slip.

## Drawn clock block

div2 and skip_sel are drawn by `layout/clock.py` (gdstk), which reads each cell's devices and nets
from its schematic and writes `build/gds/div2.gds` and `build/gds/skip_sel.gds` (never committed).
Each slot holds one pmos over one nmos, each device on three columns of its own, and every terminal
drops on met1 straight to its net's met2 track in one channel between the two rows, so no two
nets meet except at their own vias. The right half of each cell is the mirror image of its left
half (div2's two latch halves, skip_sel's ck2 and ck2b sides), so each net has a twin of exactly
the same shape. ck and ckb, m and mb, s and sb, q and qb, mo and mob and so and sob in div2, and
ck2 and ck2b, c2n and c2p, c2bn and c2bp, c2sn and c2sp and pass_a and pass_b in skip_sel, are
drawn as pairs of equal length, and each net of a pair sees the same neighbours once the two are
swapped (nested rows, or rows of vss beside them). The script stops when either fails. skip_sel's synchroniser
sits to the left of the mirrored part. The schematics carry no estimated wire loads, since both
cells are simulated extracted everywhere. `doc/layout_clock.png` shows both cells.

| Cell | Size | Area | Wiring capacitance | Devices |
|---|---|---|---|---|
| div2 | 29.9 x 18.2 um | 543 um2 | 106.2 fF | 28 |
| skip_sel | 105.4 x 19.6 um | 2067 um2 | 371.5 fF | 100 |

The area and wiring figures are extracted (Magic, capacitance only, coupling included) in the CI
run of commit 56905ad named under Results. The crossed corners of the drawn block are in
`doc/corners.rst`. Its crossing skew at ss, 1.71 V and -40 C, 14.2 ps before div2's tgs and
output inverters were resized, is 6.15 ps (skip, commit 668c1c7, extracted).

| Logic | File | Function |
|---|---|---|
| robslip_logic | rtl/robslip_logic.sv | top, LANES lanes (eight in the product): three clocks (clk_hw, clk_cfg, clk_tx), their synchronisers, the clock-lost flag set by present's fall, and the word_clk port's copies of dly and skp |
| rx_word, slip_select | rtl/rx_word.sv, rtl/slip_select.sv | each lane's slip of 0, 1 or 2 UI from one-hot bits, bit swap, half-word phase, the word register and word_clk |
| deskew | rtl/deskew.sv, rtl/dly_limiter.sv | sweeps with one mask over the lanes still in and each lane's fails inside the last common run, lanes left out, run choice, two-sweep acceptance, one-code-per-word-clock decrease limit |
| align | rtl/align.sv, rtl/rotation_match.sv | rotation match on every lane, shared skips and half-word phase from the earliest lane, each lane's swap and slip |
| seq, regs | rtl/seq.sv, rtl/regs.sv | sequencer with time-outs and clock-present detector, register block on clk_cfg |
| tx_pattern, prbs | rtl/tx_pattern.sv, rtl/prbs_generator.sv, rtl/prbs_checker.sv | training word, PRBS7 on clk_tx, self-synchronising checker |

`doc/logic.rst` gives the ports, registers and training sequence, and `model/README.md` the
model's equations and cases.

`spice/tx_slice.sp` and `spice/rx_slice.sp` connect the blocks. The package is the project's own
model, `benches/package_trace.sp`: two coupled RLGC ladders of 24 sections with skin and
dielectric branches, 2.5 dB at 1 GHz, k = 0.08 and 6% capacitive coupling, and 150 fF of pad and
ESD at each end. Sizing comments cite the gm/ID and delay tables in `tables/`, which
`tables/generate.py` writes from ngspice at the three corners.

## Use

Two commands do the whole set-up on a fresh machine, from the repository's root:

```
make lane     # the whole transistor lane at the typical corner (about 20 minutes on one core)
make test     # unit tests, the layout, then signoff run on every configuration in signoff/
```

`make lane CORNER=slow` runs another corner, and `make skip`, `make channel`, `make slicer`,
`make blocks`, `make logic` and `make flow` run one bench. `make params` writes the model's parameter files
from the blocks bench at the three corners, `make model-speed` times the model, `make rtl` lints
and synthesises the logic, `make reset-test` and `make train-test` run its own testbenches, and
`make crossed` runs the short block decks at the crossed corners. `make drift` writes the clock path's drift tables (15 clock-path runs a corner, three at a time) and copies each into its corner's parameter file. A five-code clock-path run holds about 1.5 GB, so on a 23 GB machine the drift runs and blocks benches must not all run at once: run beside three blocks benches and their twins, they lost six points and three blocks runs to the kernel's out-of-memory killer. `make layout` writes the drawn
clock block's GDS to `build/gds/`, and `make plots` the plots in `doc/`. The figures of a run are printed and kept, with its decks and logs,
under `build/signoff/`. `bash .ci/run` installs what the tests use, runs `make test`, fails unless
each configuration's verdict is SIGNOFF PASS or SIGNOFF OPEN, and prints `signoff/pending`.

The project needs these tools: ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Verilator 5,
Icarus Verilog and Yosys (`.ci/run` installs any of these four that is missing from Debian's
packages), OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` and a Yosys with the slang
frontend (`read_slang`), and `signoff`, the project's sign-off command. No package registry serves
OpenROAD, its flow or signoff, so `.ci/run` checks for them and stops when one is missing. signoff runs every bench at the
typical, slow and fast corners and holds each figure to the specification's limits in
`signoff/robslip.limits.toml` (the lane) and `signoff/clock.limits.toml` (the drawn clock block,
with its DRC, LVS and extraction). Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason.
The project stands alone. The limits files are kept in the repository, and `signoff run` compares
them with the locked copies in `../shared/lock` only where that folder exists, so a clone with
nothing beside it runs every check with the lock comparison given as N/A.

## Benches

| Bench | File | Figures |
|---|---|---|
| lane | benches/lane.py lane | the model's training at this corner on the committed parameter file (`tests/cases/params_<corner>.txt`, held to the fresh measurement by the blocks bench's params_change and params_level_change), then the whole lane on transistors with the codes it found: prbs_errors, prbs_bits, aligned_words, latency_ns, eye_height_mv, eye_width_ui, energy_pj_per_bit, eye_height_error_pct, eye_width_error_pct |
| blocks | benches/lane.py blocks, benches/params.py, benches/jitter.py, benches/mismatch.py | the model's parameters on transistors (doc/model_parameters.rst), the deskew line over all 128 codes (delay_step_ps, delay_range_ps), the tree's capture margins (tree_margin_ps), the slicer's resolution (slicer_resolution_mv), duty-cycle and vref errors, the clock path's delay at the corner and at 46 C and 1.755 V against the committed drift table and its interpolation (drift_table_change_ps, drift_interpolation_ps), then the model with the logic from the 16 offsets (align_word_clocks), and at the code that training finds the clock path's random jitter stage by stage and the model's timing margin at 1e-12 with every term and its drift and noise scans (timing_margin_ui, model/robslip_margin), with the slicer's offset and the duty cycle at ck from 10 mismatch samples at the bench's own corner (benches/mismatch.py, about 800 CPU s), and the change after training for training anywhere in the range (range_*, retrain_time_us), and beside them a lane transient of 128 UI at that code whose power is split by block on copies of rx_slice and tx_slice with each group's supply behind a zero-volt source (power_*_mw, energy_one_lane_pj_per_bit), the clock pins' switched capacitance, a clock spine of clk_buf stages and the energy of eight lanes on one clock path (energy_eight_lanes_pj_per_bit); also at ss, 1.71 V and -40 C for the row slicer_resolution_cold |
| drift | benches/drift.py, run by benches/make_drift.py (make drift) | the delay from the clock pad to ck at codes 0, 32, 64, 96 and 127 at one temperature and supply, which `make drift` runs at -40, -7, 27, 66 and 105 C and 1.71, 1.80 and 1.89 V at each corner to write `tests/cases/drift_<corner>.txt`; no row names it, so `signoff run` leaves it out |
| logic | benches/logic.py | the model's cases around the Verilated one-lane and eight-lane logic (cases, failures), the training testbench (train_cases, train_failures) and the Icarus reset test, which compares every output bit of the eight-lane top with its reset value (reset_unknown_bits, reset_wrong_bits, reset_checked_bits) |
| clk_rx_duty | benches/clk_rx_duty.sp | duty_error_pct of the forwarded clock at clk_rx's output, through the driver and package and loaded by the deskew line and clk_buf, nominal and over 10 mismatch samples |
| code_latch | benches/code_latch.sp | spread_ps, the spread of the code bits at the deskew line across the 63/64 carry with bit 6 300 ps ahead of and behind the others at the inputs, and setup_margin_ps |
| clk_rx_idle | benches/clk_rx_idle.sp | the receive slice with the clock pad held low and then high under seeded noise (tests/cases/clk_rx_idle_noise.sp, written by benches/clk_rx_idle_noise.py), then a clock that stops low for 20 ns, high for 20 ns and low for 3.5 ns and restarts each time: idle_edges and stopped_edges at ck_out, start_periods, the restart periods, present's fall after a stop, idle_current_ua |
| flow | flow/run.py | the eight-lane logic through the OpenROAD flow on sky130hd on four cores, timed at the slow and fast Liberty corners: setup and hold slack, route_violations, derate_pct, clock_period_ns, unconstrained_endpoints, max_delay_ends against the routed handshake flops, cells, core_area_um2, clock insertion, dly's spread at the ports and dly's latest arrival against the word_clk port's earliest fall at slow and fast |
| skip | benches/skip.sp | slip_ui for each of 12 skp toggles, min_pulse_ns, ck2_skew_ps (the largest crossing skew of ck2 and ck2b at the skip_sel inputs), in both configurations |
| slicer | benches/slicer.sp | offset_mv, over 10 mismatch samples |
| channel | benches/channel.sp | loss_db, fext_db, next_db |

The decks in `benches/blocks/` characterise single blocks while designing. They are not part of
sign-off.

## Documents

`doc/datasheet.rst` is the datasheet, written by `doc/datasheet.py` from `doc/datasheet.in.rst`
and the run folders of one whole run. `doc/design_review.rst` keeps the review of the plan, `doc/timing.rst` the capture budget of the
tree, `doc/logic.rst` the logic, `doc/model_parameters.rst` the model's parameters and the runs
that measure them, `doc/jitter.rst` the random jitter of the clock path, `doc/corners.rst` the
crossed corners and the clock path's drift, and
`doc/notes/` one note for each design failure met, with its cause and fix.
`doc/channel_loss.png` is generated by `doc/plots/channel_loss.py`, the eye plots by
`doc/plots/eye.py` from a lane run's folder, and `doc/layout_clock.png` by
`doc/plots/layout_clock.py` from the drawn block's GDS.
