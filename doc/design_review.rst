Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. Each finding below has a failing case that was worked through by
hand. The fixes are part of the first cut. The last column names the test or run that covers the
case, or says plainly that the part is not built yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain selector between ck2 and ck2b, switched by a synchronised select at a ck2 edge,
       needs the select after ck2b falls when skp rises but before ck2b falls when skp falls.
       One direction always leaves a runt of 30 to 75 ps at slow, which can toggle the ck4
       divider.
     - serious
     - skip_sel is a break-before-make switch. Each enable is a flip-flop on the falling edge of
       the clock it gates, so it changes inside a 1 ns low phase, and each toggle stretches one
       low phase to 2 ns.
     - skip deck, toggles in both directions at several phases, every corner (rows skip_slip and
       skip_pulse). The lane toggles skp once each way while settling.
   * - R2
     - With a replica delay in the divided clock, ck2s reached the first demux stage inside the
       window where both 1 Gb/s streams change, at slow.
     - serious
     - Replica removed. A capture budget is written for each stage at slow and fast, with at
       least 150 ps of setup and hold.
     - The blocks bench prints the setup and hold of each tree capture at the smallest slicer
       input at every corner (tree_margin_ps), and doc/timing.rst keeps the budget.
   * - R3
     - The deskew sweep ended at code 127 and wrote the centre in one step, removing up to
       1.9 ns of clock delay in one cycle, so clock phases shrank to 0.15 ns. A reset, an
       override or a binary carry can do the same.
     - serious
     - dly resets to 127 and only steps down one code per word clock. The settle, resets and
       overrides only increase the delay, through one limiter. A one-code change, carries
       included, never shortens a phase by more than 30 ps.
     - benches/blocks/deskew_carry.sp steps across the 63 to 64 carry with the clock running.
       It still loses 57 ps of a phase at slow (schematic), so the case is open and listed in
       signoff/pending as deskew_carry. The logic's dly_limiter passes every source, an RTL
       assertion and the model's own monitor fail any larger decrease (logic bench), and the
       planted fault limiter_jumps is caught by the logic bench.
   * - R4
     - With the far die's clock driver off the sequencer never leaves reset and the register
       port, synchronous to the received clock, cannot be read.
     - serious
     - Register port, reset synchroniser, time-outs and a clock-present detector run on the
       host's 100 MHz clk_cfg.
     - Logic bench cases clock_absent_from_reset and clock_stops_mid_training, each ending in
       the fail flag with the clock absent, then training again when it returns.
   * - R5
     - The receiver could only select its own die's transmit pattern, so a late or early far die
       broke deskew or alignment.
     - serious
     - The transmitter sends the training word from reset until its own register selects PRBS7.
       Deskew passes a code on any period-16 rotation of the training word. Two copies of the
       logic run with their own reset times in the model.
     - Logic bench cases far_die_late, far_die_early, reset_mid_training and
       align_no_training_word.
   * - R6
     - At fast a passing run can touch code 0 while the next one ends past code 127, so no run
       lies wholly inside the range and deskew fails on a good lane.
     - moderate
     - Runs touching either end count at their seen width, and the widest run wins.
     - Logic bench cases eye_at_code_0 and eye_at_code_127.
   * - R7
     - latency_ns must be the worst of 16 alignments, but one lane measures only one alignment.
     - serious
     - The lane toggles skp through all four skip states, and the tree outputs are replayed
       through the Verilated logic under both swap settings and both half-word phases.
     - Lane bench: a second transistor run beside the PRBS run steps through all four skip
       states, and lane_words replays its tree outputs through the Verilated rx_word (row
       latency).
   * - R8
     - Kind models runs no DRC, LVS or extraction, so the drawn block could not be signed off as
       drawn.
     - serious
     - The drawn block gets its own analog configuration and locked limits, and its layout key
       makes every lane simulate the extracted block.
     - div2 and skip_sel are drawn by layout/clock.py. signoff/clock.toml (kind analog) runs
       their DRC, LVS and extraction and the skip rows on the extracted block, and their layout
       keys in signoff/robslip.toml make every lane run, prbs_errors at every corner included,
       simulate them extracted. The planted fault layout_rail_labels is caught by LVS.
   * - R9
     - Block simulations repeated in every lane and faults aimed at lane rows made a CI run
       take two waves on 8 cores.
     - moderate
     - Faults aim at the short benches, and the 128 codes run in one transient.
     - CI wall time in the README's results table.
   * - R10
     - A fixed threshold on the received clock costs 14 ps of duty cycle per 10 mV of error at
       slow, where the clock crosses at 0.7 to 1.4 mV/ps.
     - moderate
     - clk_rx takes its threshold from the clock pad's own mean through a res_high_po and MIM
       low-pass. Its pair is coupled through MIM into self-biased inverters, so the pair's
       offset and the inverters' threshold mismatch do not move the crossing (the first cut,
       with a pair sized for 4 mV at 3 sigma, measured 4.8% at 1 sigma).
     - Project rows clk_rx_duty (nominal, every corner) and clk_rx_duty_mismatch (10 samples,
       within 2% at 3 sigma) on benches/clk_rx_duty.sp, benches/blocks/clk_rx_check.sp with a
       pad swing 20% smaller and larger, and the crossed corners in doc/corners.rst.
   * - R11
     - A .noise run of the whole clock path has either no gain or an unbounded one, so the
       jitter figure had no source.
     - moderate
     - Noise is found stage by stage at each trip point and divided by each edge slope.
     - benches/jitter.py, run by the blocks bench at the trained code of every corner and printed
       stage by stage with the timing margin (doc/jitter.rst); tests/test_jitter.py gives a known
       kT/C noise through the integration and an ngspice .noise run, and ramps of known slope.
   * - R12
     - The logic has at least 33 output bits, and only 16 were to be checked after reset.
     - minor
     - Raised to 48 in the limits. The reset test checks every output bit.
     - Icarus reset test in the logic bench, 67 output bits (rows reset_unknown and
       reset_checked).
   * - R13
     - Without tracking the driver reaches 75 ohm at slow against a 59.5 ohm termination, which
       moves mid-swing 14 mV away from vref = vddq/4.
     - moderate
     - Most of each driver leg is res_high_po, so driver and termination move together. Each
       termination leg carries an always-on NMOS of the same share as the driver legs, so the
       ratio also holds where the transistors and the passives cross.
     - benches/blocks/tx_driver_check.sp and benches/blocks/vref_check.sp at every corner and
       crossing, and the blocks bench prints vref_error_mv at every corner for the model.
   * - R14
     - MIM units of 1 um give a slow to fast delay ratio per code of about 3.1, beyond the 2.8
       that 900 ps at fast and 20 ps at slow allow.
     - minor
     - MIM units of at least 1.6 um.
     - delay_step and delay_range rows at every corner (blocks bench).

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - Data reaches the slicers directly while the clock passes about 2 ns of clk_rx, deskew
       and clk_buf. A lane trained at -40 C and 1.89 V that warms to 105 C at 1.71 V moves its
       clock by 6 to 10%, more than the 115 ps left each side of the eye centre, and nothing
       retrains it.
     - serious
     - The drift of the clock path is measured and the datasheet states the change allowed
       between trainings and the retraining time. The host retrains by register. Continuous
       tracking (edge samplers on a second line, single-code steps while data runs) is the first
       addition beyond the specification.
     - Logic bench case drift_across_range reports where errors begin, and the blocks bench
       prints the clock path's drift at every corner (doc/corners.rst) and the supply and
       temperature change at which the timing margin falls to 0.3 UI and to zero, which
       doc/datasheet.rst gives with the retraining time. Tracking is listed in signoff/pending.
   * - R16
     - A training word that starts in the middle of a sweep leaves a single passing run cut at
       the sweep's start, so deskew settles near the eye's edge, about 50 ps from it at fast.
     - serious
     - A settle point is accepted only when two consecutive sweeps choose the same run with
       both edges within 2 codes.
     - Logic bench case training_word_mid_sweep.
   * - R17
     - The pattern generator and tx_word run on the received clock, so a 100 ppm offset
       between the dies loses or repeats a word every 80 us, and every receive skip moves
       tx_word by 1 ns against the serialiser's load edge.
     - serious
     - The pattern generator and tx_word run on a 125 MHz clock from the transmit serialiser,
       and their controls are synchronised into it. The model runs the two dies at different
       rates and phases.
     - Logic bench cases dies_100ppm_phase_0 to dies_100ppm_phase_3.
   * - R18
     - A delay bench that changes code every 2 ns lets an edge travel partly under one code and
       partly under the next, which hides a large carry step.
     - moderate
     - Each code is held until the line has emptied and settled, and only edges that enter and
       leave under that one code are measured.
     - benches/blocks/deskew_codes.sp holds each code 6 ns and measures edges that enter 1.1 ns
       after the change. It prints the time left after the slowest edge has left the line, and
       the blocks bench fails when that is negative. Run at every corner (rows delay_step and
       delay_range).

Findings of the third review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The alignment count started at the first training word, so it took in two deskew
       sweeps, about 2,400 word clocks against the 64 allowed.
     - serious
     - The count starts when align begins, with deskew accepted and its code reached. Deskew
       time is a figure of its own.
     - align_word_clocks in the blocks bench (row align_word_clocks), and deskew_word_clocks
       beside it.
   * - R20
     - A retrain timer firing while the far die sends PRBS7 restarts deskew, no code passes,
       and a working link goes down for good.
     - serious
     - The timer only sets a retrain-due status bit. Only a register write retrains.
     - Logic bench case timer_during_prbs.
   * - R21
     - Passing runs repeat every UI with equal widths, so two sweeps can pick runs a UI apart
       and the two-sweep check rejects a good lane.
     - moderate
     - Among complete runs within 2 codes of the widest, the lowest wins, and both sweeps must
       choose it.
     - Logic bench cases two_equal_runs and four_equal_runs.
   * - R22
     - A lane of about 530 bits at 2.4 CPU s a bit, after the block simulations, passes 30
       minutes of CI.
     - moderate
     - Each corner's lane runs as two transistor runs side by side, the PRBS run and the skip
       states for the latency replay.
     - CI wall time and CPU per bit in the README's results table.
   * - R23
     - vref follows the receiving die's vddq and the swing the sending die's, so with the rails
       at opposite ends of their 5% the threshold is 12.5 mV off.
     - moderate
     - Carried as a margin term in the model and the datasheet, and run at the crossed corners.
       A threshold from the received clock's low-passed mean is the recorded alternative.
     - Logic bench case rails_apart, and the rails-apart crossing in doc/corners.rst.


Findings on the drawn clock block
---------------------------------

The change reviewed: div2 takes ck and ckb from clk_buf in place of its own phase inverters, the ck4
divider takes both outputs of the clk_buf on ck2s, and div2 and skip_sel are resized for their
drawn wiring (doc/notes/div2-drawn-clock-path.md, doc/notes/skip_sel-drawn-enable-handover.md).
The review was given the requirements, the plan and that change, and no code.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - The first stage's hold falls one for one with the high phase of ck, because div2 toggles on
       the rising edge and both streams change after the falling edge. The 167 ps of hold at
       slow carry the clock path's nominal duty-cycle error, but clk_rx may add up to 2% (20 ps)
       under mismatch, which leaves about 147 ps against the 150 ps rule, and less on the ck2s
       falling capture if that edge comes later.
     - moderate
     - Not made yet. The capture sits early in the window (about 480 ps of setup at slow), so a
       delay of about 60 ps on both streams ahead of the first stage would centre it. Listed
       with the clock path's duty-cycle terms as clock_duty in signoff/pending.
     - tree_margin in the blocks bench at every corner, nominal duty cycle only.

Findings on the flow, the timing margin, the quiet clock input and eight lanes
------------------------------------------------------------------------------

R25 was found by an operating point of the receive slice with both pads undriven (typical,
schematic), and R26 to R28 by reading the logic ahead of the flow, with a lint, a generic
synthesis and an ideal-clock timing run. R29 to R32 were worked by hand from the requirements, the
changed plan and the measured figures. R33 and R34 came from the lane bench at ss, 1.71 V and
-40 C with another word framing and PRBS7 phase, which stopped twice in its block measurements
before the transistor lane.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - With no forwarded clock the pad rests, clk_rx's pair is balanced and its self-biased
       inverters sit at their trip point (ck_out at 0.86 V, 2.2 mA in the slice). Noise at that
       node makes random edges that clock the tree and reach the clock-present detector, so
       R4's fix fails.
     - serious
     - A squelch in clk_rx compares the pad with its own mean on both sides and gates ck_out
       through a latch-based clock gate, so ck_out rests low with the pad still or moving by
       less than the squelch level (doc/notes/clk_rx-idle-rest.md).
     - benches/clk_rx_idle.sp at every corner: seeded noise of 36 to 46 mV peak to peak with
       the pad held low and high, then a clock (project rows clk_rx_idle_edges and
       clk_rx_start). clk_rx_duty and clk_rx_duty_mismatch still hold. With clk_hw still, the
       logic bench case clock_absent_from_reset ends in the fail flag with the clock absent.
   * - R26
     - word_clk is a divider register's output. Undeclared, hundreds of endpoints are untimed,
       and declared on the register's own pin the tree builder crashes. Its holds from clk_hw
       pile buffers onto word_slow, and the word_clk port on the clock net makes the clock into
       data.
     - serious
     - word_clk is a generated clock on a kept clock buffer after its divider register, a hold
       multicycle of one runs from clk_hw to word_clk, and the port is driven by its own copy
       register (doc/notes/flow-word-clock-copy.md).
     - Flow bench: unconstrained_endpoints (project row flow_unconstrained) and the setup and
       hold slack rows at slow and fast.
   * - R27
     - Declared as asynchronous clock groups, the crossings lose every set_max_delay without a
       message, and a clock-to-clock false path outranks it, so a torn handshake bus passes.
     - serious
     - No clock groups. A false path on each synchroniser's first-flop input only, and
       set_max_delay -ignore_clock_latency of one destination period on the handshake data
       with its hold removed.
     - The flow script fails unless the count of maximum-delay path ends equals the handshake
       data bits, counted from the logic (78).
   * - R28
     - A 64 to 63 step whose seven bits reach the deskew line apart shows far codes for a
       moment and loses a clock phase. Port buffers and hold repair spread the bits.
     - moderate
     - dly leaves in a window 0.5 to 3.5 ns after word_clk, and code_latch next to the line
       passes all seven bits together at word_clk's fall (doc/notes/flow-dly-spread.md,
       doc/notes/code_latch-carry-spread.md).
     - Flow bench prints the spread at the ports at slow and fast (project row
       flow_dly_spread), and benches/code_latch.sp the spread at the line at every corner
       (project row code_spread).
   * - R29
     - Eight lanes: the shared skips and half-word phase give only even offsets, so a lane a UI
       late at an odd offset, or a UI early at an even one, never aligns.
     - serious
     - Each lane gets a slip of 0, 1 or 2 UI, and the shared base comes from the earliest lane.
     - The logic bench's eight-lane cases with a lane a UI late and a lane a UI early at each
       of the 16 offsets, at every corner's parameters, and the training testbench's cases.
   * - R30
     - One lane at a BER of 1e-3 passes a code's 128-bit test 88% of the time, so the common
       run is cut at random codes and the two-sweep check retries without end or accepts a
       fragment.
     - serious
     - A lane that fails inside the common run, or is narrower than the widest less the skew
       budget, is left out before acceptance (one mask a sweep since R44 and R48).
     - The logic bench's eight-lane case with one lane at a BER of 1e-3, and the training
       testbench's, which accepts the lane left out either as narrow or for fails inside the
       run, since the random flips differ between simulators.
   * - R31
     - A timing margin taken as the bathtub's width ignores where the sampler sits, so drift
       and centring error never reduce it, and an allowed change taken from the model's first
       error uses the whole half-eye.
     - serious
     - The margin is twice the distance from the trained sampling point, with the drift since
       training, to the nearer 1e-12 point. The allowed change is where it reaches 0.3 UI.
     - model/margin.cpp with model/tests/margin_tests.cpp, and robslip_margin run by the blocks
       bench at every corner: timing_margin_ui, and the supply change, temperature change and
       supply noise at which it falls to 0.3 UI and to zero (drift_vdd_0p3ui_mv and the others),
       in doc/datasheet.rst.
   * - R32
     - The margin budget missed terms: 45 mV of threshold error costs 56 ps, not 38, and
       centring up to one step, not half.
     - moderate
     - Budget corrected. The model prints every term.
     - The blocks bench prints every term of the margin (threshold shift and its parts, duty
       mismatch, supply jitter, random jitter of both sources, eye edges, sampling point).
       Centring counts in full, since the margin is taken from the trained sampling point.
   * - R33
     - At ss the StrongARM leaves a 10 mV input half resolved 340 ps after its clock edge, and
       the SR latch reads a half-resolved pair as both set. At ss, 1.71 V and -40 C the blocks
       bench's offset ramp got no 1 from the odd slicer and stopped.
     - serious
     - The smallest input that gives a full decision within the evaluation phase is measured at
       every corner and carried in the margin as a band about the threshold. The slicer's tail
       went from 16 to 32 um and the SR latch's NAND pull-ups from 2 to 3 um, which took the
       cold crossing from 23.1 to 13.0 mV. Sizing stopped there, so the slicer became a
       double-tail comparator: the PMOS pair charges two nodes that drive a precharged lvt latch
       of its own, which starts regenerating near vdd where its NMOS pair has full drive
       (doc/notes/strongarm-resolution.md).
     - Project rows slicer_resolution (at most 5 mV, every corner) and slicer_resolution_cold
       (the same at ss, 1.71 V and -40 C, which the blocks bench runs in CI). The double-tail
       slicer gave 0.5, 2.1, 0.9 and 1.7 mV at typical, slow, fast and the cold crossing in
       blocks runs of commit 0d5c022, and the README's CI record gives the CI figures.
   * - R34
     - The drift runs stepped 10 C and 20 mV beyond the corner, so at a -40 C corner they ran at
       -50 C and 1.69 V, outside the datasheet range, and the blocks bench stopped there.
     - moderate
     - The drift runs stay inside -40 to 105 C and 1.71 to 1.89 V, stepping inward at the ends
       with the same 20 C and 40 mV spans, and the slopes are a linear fit. A run whose line
       swallowed its first pulse is brought to within half a period of the others.
     - tests/test_params.py (one-sided steps at both ends, both slope signs, a run a period
       off), and the blocks bench at ss, 1.71 V and -40 C in CI through slicer_resolution_cold.

Findings on the eight-lane logic, the clock's stop and the margin's inputs
-------------------------------------------------------------------------

R35 came from copies of the idle deck with the clock stopped at each level (typical and fast,
schematic, clock block extracted). R36 to R38 came from rebuilding the slow margin by hand and
running the margin tools on changed inputs and on broken copies of their code. R39 to R44 came
from routing the first eight-lane logic's one-lane build once and timing its database, and R45
from the lane bench at ss, 1.71 V and -40 C. R46 to R50 were worked by hand through the plan with
the fixes above. R36 to R38, R45 and R49 were built with the drift table and the
per-corner margin terms that followed the eight lanes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R35
     - A running clock that stops with the pad low leaves the squelch open. At typical ck_out
       rises 2.8 ns after the last pad fall and rests high, because the gate samples present
       only while p1 is high. The extra rise toggles div2, and the framing returns 4 UI late
       with no flag.
     - serious
     - clk_rx's gate closes as soon as present falls and opens with p1 as before. The squelch's
       holds refill faster, so present falls 0.4 to 0.6 ns before p1 can drift. present leaves
       clk_rx and rx_slice, and the logic keeps a sticky clock-lost flag that drops up
       (doc/notes/clk_rx-stop.md).
     - benches/clk_rx_idle.sp stops a running clock low and high for 20.5 ns under the seeded
       noise and restarts it from each level (row clk_rx_stop_edges, zero edges at every
       corner). The logic bench's clock-gap cases and the training testbench's clock-lost
       cases.
   * - R36
     - The margin takes typical's slicer offset and duty mismatch at every corner.
     - serious
     - Each corner's own mismatch samples feed its margin. The blocks bench runs 10 samples
       (seeds 1 to 10) of the slicer's offset and of the duty cycle at ck at its own corner
       (benches/mismatch.py), and the duty mismatch is a bounded term at full weight.
     - The blocks bench prints both terms at every corner and at the cold crossing (runs of
       commit 111bcd3 at slow and at the crossing, about 800 CPU s of samples a run), and
       tests/test_mismatch.py and the margin tests take unequal per-corner terms.
       signoff/pending lists cold_margin.
   * - R37
     - The jitter total and the change-after-training figures are never checked for value.
     - moderate
     - Known-answer tests of the stage combination and the scans.
     - tests/test_jitter.py (two stages, unequal rise and fall slopes, compared in femtoseconds)
       and model/tests/margin_tests.cpp (closed forms on a trapezoid eye with 35 mV of supply
       noise). Each of the nine deliberate bugs listed in the failing case was run once against
       them, and every one failed a test (doc/notes/margin-tests-mutations.md).
   * - R38
     - The temperature summary prefers a scan's end to a real crossing.
     - minor
     - A reached crossing is preferred.
     - A margin test with a crossing on one side only, reported as reached.
   * - R39
     - The one-lane build missed setup at slow by 0.093 ns from align's slip register on the
       word clock to swap_hw on clk_hw. The word clock's tree lags clk_hw, and eight lanes
       deepen it, so any return path timed over one clk_hw cycle fails.
     - serious
     - The slip selects and half_hw load only on the clk_hw edge that raises word_clk, with a
       setup multicycle of two and a hold of one from the word clock. align's plan starts from
       registers (doc/notes/logic-eight-lanes-flow.md).
     - Flow bench on the eight-lane build: every internal path meets at slow and fast. The
       word_clk port still misses at slow by 0.59 ns (CI run of 18812f7), from clk_hw's
       1.56 ns insertion, and setup_slack_slow and flow_clock_insertion are listed in
       signoff/pending.
   * - R40
     - The one-lane build ties the second slip bit, so the slip-of-2 path never reaches the
       flow, and the count check missed a constant bit.
     - serious
     - Each lane's slip is a 3:1 AND-OR select from registered one-hot bits (rtl/slip_select.sv).
       The flow routes the eight-lane build and counts the routed handshake flops.
     - Flow bench: 155 maximum-delay path ends for 155 routed handshake flops.
   * - R41
     - dly and skp were timed against the internal word_clk buffer, about 0.45 ns after the
       port that clocks code_latch.
     - moderate
     - The word_clk port is its own generated clock behind a kept buffer, and dly and skp leave
       from copies on the port's net.
     - The flow bench prints dly's latest arrival against the port's earliest fall at slow and
       fast (5.19 ns against 6.66 ns at slow on commit 65d966c).
   * - R42
     - A zero input delay on the clk_cfg port forced 27 hold buffers into register paths.
     - moderate
     - The register port is registered at its inputs, one clk_cfg cycle of write latency.
     - Flow bench hold slack at slow and fast; the training testbench's register cases.
   * - R43
     - No test compared reset values, and the logic bench did not run the training testbench.
     - moderate
     - The reset test compares each output bit with its reset value, and the logic bench runs
       the training testbench.
     - Logic bench rows reset_wrong and logic_train_failures (291 bits, 71 cases).
   * - R44
     - Eight full pass maps cost about 2,000 of 14,759 generic cells, and the flow about 6,000
       CPU seconds.
     - moderate
     - One 128-code mask a sweep and a fail count for each lane (R48).
     - Generic synthesis 12,226 cells. The eight-lane route took 5,313 CPU seconds for 14,113
       cells (doc/logic.rst, doc/notes/logic-eight-lanes-flow.md).
   * - R45
     - A lane trained at ss and 105 C and run at -40 C samples 0.43 UI from the eye centre and
       errs, while the datasheet promised 0.3 UI after that change.
     - serious
     - A drift table over the whole range in place of fitted slopes (make drift), and the
       datasheet's allowed change after training taken from it for training anywhere in the
       range.
     - The lane bench at ss, 1.71 V and -40 C trained on the slow corner's file (commit
       bb2fc20): 11 PRBS7 errors in 280 bits and 4 of 16 alignments, where the table predicts
       221 ps of drift at code 38 and a margin of -0.31 UI (doc/corners.rst). With clk_rx's
       low-threshold inverters the regenerated tables give 48 ps and 0.387 UI for that change,
       so the supply is now the change that needs retraining. Run again on commit f8daea4,
       the lane trained on that file kept 19 of 19 words at -40 C and 1.71 V (0.093 UI from
       the centre) and matched none of 19 at -40 C and 1.89 V, three bits from the trained
       framing (doc/corners.rst).
       The logic bench's drift_across_range case on the tables.
       signoff/pending lists tracking.
   * - R46
     - present is low for only a few nanoseconds after a short stop, which a two-flop
       synchroniser on clk_cfg catches about 40% of the time, and a flag set before up left a
       clean training down.
     - serious
     - present's fall sets a flop asynchronously, synchronised into clk_cfg and cleared from
       there. The flag clears when deskew starts, and a loss before up restarts deskew.
     - clk_rx_idle's 3.5 ns stop. The logic bench's gaps of 10 ns before and after up and of
       6 ns after up, on one lane and on eight. The training testbench's losses in deskew and
       while up.
   * - R47
     - With a setup multicycle of two, a load one cycle after the word clock's rise, or on the
       wrong edge in one half-word phase, leaves the failing path untimed.
     - serious
     - The load enable is decoded from word_clk's divider (word_edge), so both half-word
       phases load on the edge that raises word_clk.
     - The training testbench counts every slip and half load and fails on one away from a
       word_clk rise.
   * - R48
     - Per-lane run bounds lose the common run of two good lanes two codes apart, because runs
       repeat every UI.
     - serious
     - One mask a sweep, the AND over the lanes still in, carried into the next sweep. Two
       sweeps are accepted only with the same lanes and the same run.
     - The logic bench's cases with lanes two codes apart at code 0 and at code 127, a lane at
       1e-3 and a lane dead, at every corner's parameters.
   * - R49
     - A drift table at three temperatures interpolated linearly misses the curved delay at ss.
     - serious
     - Five temperatures and three supplies, with one point off the grid checked.
     - Project rows drift_table_change and drift_interpolation in the blocks bench (46 C and
       1.755 V). With the merged design's tables the off-grid point lies within 1.2, 2.0 and
       2.2 ps of the interpolation at typical, slow and fast (blocks runs of make params on
       commit f32bd96, held against the regenerated tables). Before clk_rx's low-threshold
       inverters the fast delay bent between 1.71 and 1.80 V and missed by 6.38 ps under three
       interpolations (doc/corners.rst).
   * - R50
     - The eight-lane flow would take about 5,200 CPU seconds and push a whole run past 41
       minutes.
     - serious
     - The eight-lane build was routed once before it entered CI, and the flow bench's time-out
       sits above that time.
     - Route of commit 65d966c: 30 min 30 s and 5,313 CPU seconds on four cores. The flow
       bench's time-out is 90 minutes, and the README records each CI run's wall time and CPU
       by bench.
