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
     - Not built yet (layout).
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
     - Not built yet (model).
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
       prints the clock path's drift at every corner (doc/corners.rst). Tracking is listed in
       signoff/pending.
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
