# Link model

The model runs the link bit by bit around two Verilated copies of the logic (`rtl/robslip_logic.sv`), one for each die. Each die sends to the other over its own lanes, one or eight in each direction, so a run holds the lanes from A to B and those from B to A. A case with one lane runs the one-lane build of the logic (LANES = 1), and a case with eight lanes the eight-lane build. The channel, clock path, slicers and tree come from the parameter file that the blocks bench writes at one corner (`tests/cases/params_<corner>.txt`, `make params`). The same folder holds the measurements that the lane bench uses: the eye, PRBS7 and the latency replay.

`make -C model` builds the library (`bin/librobslip_model.a`), the tools and three Verilator builds of the logic into `model/bin/`: the whole top with one lane and with eight lanes for `robslip_link` (the eight-lane build's classes are prefixed `Vrobslip_logic8`, so both link into one program), and `rx_word` alone for `lane_words`. The two builds of the top use Verilator's `--timing` scheduling and C++20 (`doc/notes/link-verilator-timing.md`), the rest C++17. The link drives either top through one set of pins (`logic.hpp`), lane k's fields at index k. Only the C++ standard library and the Verilator runtime are used. `make -C model test` also builds and runs the tests, whose last line reads `N passed, M failed`. The runner exits non-zero when any test fails. `make -C model model-speed` runs one training and PRBS7 run on the typical parameter file and prints `bits_per_cpu_second`.

## Timing at the source

Each die has its own UI, `UI_X = ui_s * (1 + ppm * 1e-6)`, and its own source origin `S_X = start_s + tx_origin`. Bit `i` of die X starts at its source at

    t_i = S_X + i * UI_X

and forwarded-clock edge `n` leaves at the same time `t_n`, rising for odd `n`. The rising edges of clk_tx are at `S_X + (W + 16 k) * UI_X`, where `W` is the die's word framing (0 to 15). The serialiser takes tx_word just before each rising edge and sends it bit 0 first as bits `W + 16 k` to `W + 16 k + 15`. Bits before the first word are 0.

## Slicer input

The slicer input of a lane (pad_d - vref) at time `t` is

    v(t) = L + s_tx * sum_i b_i * pulse(t - t_i - pulse_start_s) + s_tx * crosstalk(t)

    s_tx = vddq_tx / vddq_v,   s_rx = vddq_rx / vddq_v
    L = (level_zero_v + vref_v) * s_tx - vref_v * s_rx

where `b_i` are the far die's bits and `pulse` is `pulse_v` interpolated linearly on its step. The pad levels follow the sending die's vddq and vref the receiving die's, so `L` carries the rail mismatch. With both rails at the corner's value, `L` is `level_zero_v`, and vref's error from mid-swing is already in `level_zero_v` and `pulse_v`. `crosstalk(t)` is `crosstalk_v` repeated every two of the far die's UIs, with sample 0 at a rising source edge. A slicer decides 1 when `v(t_s) - slicer_offset_v > 0`.

## Clock path and slicer sampling

Source edge `n` of the far die is sampled by the near die's slicers at

    t_s(n) = t_n + D(n) + d(n, c) + drift(c, T, V) + shift + slicer_aperture_s

    D(n) = clock_rise_delay_s for odd n, clock_fall_delay_s for even n
    d(n, c) = code_delay_s[c] or code_delay_fall_s[c], times a case's code scale
    drift(c, T, V) = G(c, T, V) - G(c, temp_c, vdd_v)

where `G` is the drift table's delay from the clock pad to ck, interpolated as below. `T`, `V` and `shift` are the near die's temperature, supply and an added clock-path delay, which a case can ramp linearly in time. The code `c` for edge `n` is the last value of dly that appeared at or before `t_n + clock_rise_delay_s`, so a change of dly takes effect from the clk_hw edge at which it appears.

### Drift table

The table (`drift_codes`, `drift_temps_c`, `drift_vdds_v` and one `drift_delay_code<c>_s` line for each code) holds the mean of the rising and falling delays from the clock pad to ck at every grid point, temperature by temperature with the supplies in rising order within each. `make drift` measures it with both dies at each temperature and supply, at codes 0, 32, 64, 96 and 127, -40, -7, 27, 66 and 105 C, and 1.71, 1.80 and 1.89 V (`tests/cases/drift_<corner>.txt`), and each parameter file carries a copy. `G(c, T, V)` is built in three steps:

1. At each table code and supply, a cubic spline over the temperatures with not-a-knot ends, which follows a quadratic exactly. Straight lines over the 33 to 39 C between grid points miss a bowl such as slow's at code 0 (-2.2 ps/C at -40 C, a minimum near 95 C) by about 3 ps.
2. At each table code, through the three supplies (the three nearest, were there more), the hyperbola `a + b / (V - p)` where the delay falls with the supply and lies under the chord at the middle one, as a gate delay does, and the quadratic elsewhere. The pole `p` lies below the lowest supply and is found by bisection. Against fresh runs at ss and 1.755 V (at -40 and 105 C) the hyperbola missed by at most 0.56 ps and the quadratic by up to 4.9 ps, since the delay at 1.80 V lies 7.5 to 74.5 ps under the chord.
3. Straight between the two table codes around `c`.

A point outside the grid's temperatures or supplies, or a code outside 0 to 127, throws, and so does a table with fewer than five temperatures or three supplies, codes that do not run from 0 to 127, a row of the wrong length or a delay that is not positive. `temp_c` and `vdd_v` must lie inside the grid. The supply slope that the timing margin uses is the slope of `G` against `V` at `temp_c` and `vdd_v`. `drift_table --table FILE --temp-c T --vdd-v V` prints `G` and its supply slope at each table code, which the blocks bench holds at 46 C and 1.755 V to a fresh measurement (row drift_interpolation).

## Tree and strobes

Strobe `m` of the near die takes its q0 from source edge `e_m = tree_strobe_edge + 8 m + 2 s`, where `s` is the number of slips taken so far, and `q_j` is the decision of edge `e_m + j`. It comes at

    t_e_m + (tree_strobe_s - tree_strobe_edge * ui_s) + code_delay_s[c] + drift + shift

which is `start_s + tree_strobe_s + 8 UI m + 2 UI s` with no code, drift or shift. `tree_strobe_s` and the clock delays must therefore be measured at code 0, as the blocks bench states in the file's header. clk_hw rises at each strobe, with tree_q applied there, and falls 4 UI later. A toggle of skp that appears at a clk_hw edge at time `t` moves every strobe later than `t + skip_latency_s` by `skip_slip_ui` rounded to whole edges, which is 2 UI in a working skip circuit. `skip_slip_ui` must be within 0.25 UI of a whole number from 0 to 4, so a skip circuit that slips by another amount is modelled as it is, and the logic then fails to align some offsets.

While the far die's forwarded clock is off, its edges are missing and the near die gets no strobes. The dividers hold their state, so edge indices above count only the edges that arrive, and a gap removes whole clock periods.

## Events and the host

A run is one event loop in time order over both dies' clk_cfg (100 MHz, own phase), clk_tx (125 MHz at the die's own rate and phase), clk_hw, reset and present pins. Each edge sets the input, evaluates that die's top once and records its outputs. Each die has its own Verilator context. Every flop starts at 1 before the reset pin falls, so each synchronised reset inside the logic gets a falling edge and resets the flops it drives. Verilator acts on an asynchronous reset only at its edge, and with a random start a synchronised reset that began low left those flops at their random values (dly at a random code, which the RTL's own assertion then flagged as a fall from 127).

Each die has a scripted host on clk_cfg. It writes registers when a case asks and reads status, codes, errors, retries, run, deskew time, align time and control in turn, one a cycle, so each value is at most 80 ns old. An eight-lane die's host also reads lane_status, lane_slips and lane_errors, so each value is at most 110 ns old. Writes wait until the die has been out of reset for four clk_cfg cycles. Around a clock gap the host reads status alone at every cycle, because the clock-lost bit can be set for a single cycle before up.

Every run is checked as below. The training-word and PRBS7 checks compare the far die's sent words with the near die's received words and use no part of the logic.

| Check | Rule |
|---|---|
| Training words | Every word after both dies are up equals the far die's training word, with no rotation |
| PRBS7 | After the patterns change to PRBS7 and the errors are cleared, each received word is compared with the word the far die sent, at the lag at which the first checked word fits best among the last eight sent |
| Errors register | The logic's own checker count, read after the run, must be 0, on every lane that is in |
| One code a word clock | dly at every clk_hw edge never falls by more than one code, nor twice in two edges running |
| RTL assertions | Any `$error` from the Verilated logic |
| Strobe order | A strobe never comes before the previous edge of clk_hw |

The last three fail any case.

## Present

The logic's `present` input is clk_rx's squelch verdict, which the model drives from the far die's forwarded clock at the near die's pad. A source edge reaches the pad `t_pad` after it leaves, where

    t_pad = t_c - UI / 2

and `t_c` is the centre of `pulse_v` between its half-height crossings, so a bit starts at the pad at `t_i + t_pad`. For every stretch in which the far die's clock runs, from source edge `n0` to its last edge `n1`, present rises one clock period after the first edge and falls 4 ns after the last:

    rise = t_n0 + t_pad + 2 UI,   fall = t_n1 + t_pad + 4 ns

present is low from the start of the run until the clock first arrives, and a stretch too short to rise before it falls leaves it low. A gap in the forwarded clock can also move the far die's framing at the near die's dividers. A gap with `u` uncounted edges removes its whole clock periods as before, and then the first `u` edges after it reach the slicers but not the dividers, so source edge `n` after the gap is taken as tree edge `n - (resume - stop) - u`. With `u` = 4 the words return 4 UI late, as a stopped and restarted div2 moved them in the squelch review (R35).

## Eight lanes in the link

An eight-lane case gives both dies eight lanes. Lane k of a die sends bits 16k to 16k + 15 of tx_word, its tree outputs enter tree_q at bits 8k to 8k + 7, and its words leave in word at bits 16k to 16k + 15. The serialisers frame every lane on the die's word boundary `W`, and each lane's bits leave at the same source times `t_i`. The clock path, the code, the skips and clk_hw are shared, so every lane's strobe `m` takes its q0 from the same source edge `e_m` at the same time as the one-lane model, and clk_hw rises there. Only where each lane samples, and what it sees, differ.

Slicer `r` (rising or falling) of lane k samples edge `n` at

    t_s,k(n) = t_s(n) + spine_k + ap_k,r

and decides 1 when `v_k(t_s,k) - slicer_offset_v - o_k,r > 0`. Its input is that of the one lane with its own bits, delayed by the lane's data delay `a_k`, and the crosstalk of its neighbours:

    v_k(t) = L + s_tx * sum_i b_k,i * pulse(t - t_i - a_k - pulse_start_s) + s_tx * sum_j x_j(t)

Lane 0's neighbour is the clock line, whose `crosstalk(t)` is that of the one lane, and each data neighbour `j` gives the split edge response `e` of `robslip_lanes` at each of its transitions, delayed by `a_j` (section Eight lanes below). The spreads `a_k = trace_k + bump_k + driver_k`, `spine_k`, `ap_k,r` and `o_k,r` are drawn as `robslip_lanes` draws them, with seed 1 for the lanes into B and seed 2 for the lanes into A, and the slicer offset's 3 sigma is the slicer bench's 18.7 mV (typical, 10 samples). A case can add to any of them, make a lane dead (its bits and its crosstalk onto its neighbours removed) or give it a bit error rate `p`, which flips each of its decisions when a uniform draw of its own mt19937_64 (seed 3 in the cases) falls below `p`.

The word checks of section Events and the host run on every lane, each against the far die's lane of the same index. A lane that a case makes dead or erroneous is expected to be left out and is not checked. The logic's checker count of each lane is read after the PRBS7 run through lane_select (13) and lane_errors (14): lane k is selected on both dies, and lane_errors is taken from a read at least 400 ns after the write, since the selection reaches the word clock and the count comes back through two handshakes.

The latency of a word on lane k is counted from the pad, where its first bit `p` starts at `t_p + t_pad + a_k`:

    latency = t_word + 1 ns - (t_p + t_pad + a_k)

where `t_word` is the clk_hw edge at which the word register takes it and 1.6 ns is the logic's clock insertion that `lane_words` also assumes, the eight-lane route's 1.569 ns at slow rounded up. Every word of the PRBS7 check that equals the word sent counts, and a lane's latency is its worst word. The worst over a set of lanes and alignments is picked by `worst_latency` (`latency.hpp`), the first of equal values winning.

## Cases

Die A sends to die B in every case. Unless stated, both dies leave reset at 100 ns at the corner's supplies and temperature, a run trains until both are up (60 us at most), checks 200 ns of training words, then switches both dies to PRBS7 and checks 4,096 bits each way. The default pass rule is: both up, training words and PRBS7 error-free both ways, the logic's error count 0, and alignment within 64 word clocks on both lanes.

| Case | Setup | Pass rule |
|---|---|---|
| offset_0 to offset_15 | Die A's word framing 0 to 15, die B's 5 W + 3 modulo 16 | Default |
| align_no_training_word | Die A sends PRBS7 from its reset | B never up within 130 us, fail set, 2 or more retries |
| align_skip_stuck | B's skip circuit ignores skp, at a framing that needs a slip (found by one training run) | As above, and the align time-out seen |
| deskew_no_eye | Die A's serialiser output held at 0 | As above, and the deskew time-out seen |
| clock_absent_from_reset | Die A's forwarded clock off from 0 to 15 us | At 14 us B's status shows fail and no clock, not up; then the default |
| clock_stops_mid_training | Die A's forwarded clock off from 8 to 16 us | As above at 15 us |
| far_die_late, far_die_early | Die A, or die B, leaves reset at 2.1 us | Default |
| reset_mid_training | B's reset pin low from 8 to 8.2 us | Default |
| eye_at_code_0, eye_at_code_127 | B's code delays scaled to a range of 1.6 UI and its clock path shifted, in steps of 1% of a UI, until no run lies wholly inside the range and the run cut by that end is the widest by 4 codes | Default, and the accepted run within 2 codes of that run at both edges, with dly at its centre within 2 codes |
| training_word_mid_sweep | Die A sends zeros from reset and the training word once B's first sweep reaches the centre of the run it should pick | Default after training, with the accepted run and code within 2 codes of the expected run |
| two_equal_runs, four_equal_runs | B's code delays scaled to a range of 2.6 or 4.6 UI and the clock shifted until exactly two or four runs lie inside it and the cut runs are narrower | Default, and the accepted run is the lowest complete run within 2 codes |
| dies_100ppm_phase_0 to _3 | Die A at -50 ppm, die B at +50 ppm, B's clk_tx and clk_cfg at four phases | Default |
| rails_apart | Die A's vddq 5% low, die B's 5% high | Default |
| timer_during_prbs | Retrain timer at 1,024 clk_cfg cycles on both dies, 25 us of PRBS7 | Default, retrain due set on both, up never dropped |
| dly_override | After training, B's dly_set is written 12 codes below its trained code (not below its run's low edge + 2) with the override on | dly reaches the code in 1 us with B up, then the default |
| retrain_after_drift | After training, B's clock path slews over 2 us until its samples sit on the eye's crossings | Errors seen in 4 us; after A is set to the training word and B's train bit written, B up again and the default |
| drift_across_range | Both dies at -40 C and 1.89 V, trained, then ramped to 105 C and 1.71 V over 40 us on the corner's drift table, with no retraining; then a second link trained at 105 C and 1.71 V and ramped to -40 C and 1.89 V | Trained and error-free at the start of each leg; the case reports for each leg and lane the clock path's drift over the whole ramp and the temperature, vdd and drift at the first error, or none |
| clock_gap_10ns_before_up | Die A's forwarded clock off for 10 ns at 8 us, in B's first sweep, with 4 edges uncounted after it | Default, B's clock-lost flag seen, B up only after the gap |
| clock_gap_10ns_after_up, clock_gap_6ns_after_up | Die A's forwarded clock off for 10 or 6 ns at 35 us, after training and PRBS7, with 4 edges uncounted after it. 6 ns leaves present low for about 4 ns | B down within 2 us with its clock-lost flag; after both dies are set to the training word and B's train bit written, B up again no sooner than one sweep (9.2 us), then the default |

The eight-lane cases run the eight-lane build on both dies, with the drawn spreads unless stated. Their default adds to the one-lane default that every lane's PRBS7 and checker count are clean and that lane_status judges every lane 0 (in), a dead lane 3 (never passed) and a lane with errors anything but 0.

| Case | Setup | Pass rule |
|---|---|---|
| eight_lanes_offset_0 to _15 | As offset_0 to offset_15 | Eight-lane default |
| eight_lanes_skew_budget_ramp, _alternate | The lanes into B at data delays from -S/2 to +S/2 in lane order, or alternately at -S/2 and +S/2, with spine and apertures at 0 and the drawn offsets kept. `S` is `robslip_lanes`' widest spread of the table, 21 ps | Eight-lane default, and the accepted run within 2 codes of the lanes' common run at both edges, with dly at its centre within 2 codes |
| eight_lanes_lane_dead | Lane 6 into B dead | Eight-lane default |
| eight_lanes_lane_ber_1e-3 | Lane 2 into B at a bit error rate of 1e-3 (R30) | Eight-lane default, and the accepted run as above from the common run of the other seven |
| eight_lanes_lane_ui_late_offset_0 to _15 | Lane 3 into B a UI later (its data delay plus one UI) at each offset (R29) | Eight-lane default, and lane 3's slip one more or one less than lane 0's |
| eight_lanes_lane_ui_early_offset_0 to _15 | Lane 5 into B a UI earlier at each offset (R29) | As above for lane 5 |
| eight_lanes_clock_gap_10ns_before_up, _10ns_after_up, _6ns_after_up | As the one-lane gaps | As the one-lane gaps, with the eight-lane default |
| eight_lanes_two_codes_apart_at_code_0, _at_code_127 | The lanes into B with no spread of their own, lane 5's data two codes (the mean step of the two codes at that end) earlier or later, and B's clock shifted in steps of 1% of a UI until lane 0's run at that end starts at code 1 or 2 (ends at 125 or 126) and lane 5's touches code 0 (127) (R48) | Eight-lane default, and the accepted run as in the skew cases |

The common run of the eight lanes comes from the model alone, as the expected runs above do, with each lane deciding the same 64 edges of the training word at its own instants and on its own input with its neighbours. A code passes when every lane that is in sees a rotation of the training word, and a run ends where any lane's rotation changes.

The expected runs of the eye, run and mid-sweep cases come from the model alone. For each code, 64 edges of a repeated training word, sent at die A's framing in the case, are decided on the superposition of the pulse, and a code passes when the decisions form a rotation of the training word. The framing matters near the crossings, where it decides which edge meets which transition. The expected run is the lowest complete run within 2 codes of the widest, or the widest run cut by an end when no complete run comes within 2 codes of it. The training word is read from die A's tx_word in reset.

A case that fails stays in the list and is printed with its reason.

### Results

From `bin/robslip_link --params ../tests/cases/params_CORNER.txt --cases` and `--offsets` on commit b8e79ee (the logic of commit 65d966c), the model with the logic, which gave the same figures as commits 07052eb and 20196fe (the logic of commits 3cec701 and 7b45000). The eyes are each lane's smallest over the 16 offsets at B's trained code, with the drawn spreads of seed 1 and the neighbours' crosstalk. The CPU times are the logic bench's own (`signoff sim signoff/robslip.toml logic` on commit 50f758c, whose model and logic are those of b8e79ee: 294 cases and 0 failures, 106 s of wall time and 135 s of CPU for the whole bench, the training testbench's build and run included, on a loaded machine). The blocks bench (`signoff sim signoff/robslip.toml blocks --corner typical`, on commits 07052eb and 20196fe) printed align_word_clocks 17 and model_latency_ns 13.41 from the same model both times.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Cases, failures | 98, 0 | 98, 0 | 98, 0 |
| CPU time of the cases | 21.5 s | 20.0 s | 21.3 s |
| Eight lanes: offsets aligned, distinct corrections | 16, 16 | 16, 16 | 16, 16 |
| Eight lanes: align_word_clocks, worst of 16 offsets | 17 | 17 | 17 |
| Eight lanes: deskew_word_clocks, worst | 2387 | 2374 | 2397 |
| Eight lanes: lane eye heights | 163.3 to 165.5 mV | 169.8 to 171.3 mV | 156.2 to 157.9 mV |
| Eight lanes: lane eye widths | 0.945 to 0.972 UI | 0.958 to 0.977 UI | 0.935 to 0.962 UI |
| Eight lanes: PRBS7 errors, 4,096 bits a lane and offset | 0 | 0 | 0 |
| Eight lanes: latency, worst lane and alignment | 13.41 ns | 13.62 ns | 13.26 ns |
| Eight lanes: latency with a lane a UI late or early | 13.91 ns | 14.12 ns | 13.76 ns |

The drawn skews stay well inside a UI, so every lane's slip is 0 or 1 and the worst latency equals the transistor lane's 16 alignments within 0.01 ns. Both take 1.6 ns of clk_hw insertion, since the eight-lane route recorded in `doc/notes/logic-eight-lanes-flow.md` reached the word registers 1.569 ns after clk_hw at slow (the figures above were run with 1 ns, and are 0.6 ns lower than the same runs give now). A lane a UI late or early sets the others' slip to 2, which adds the UI of R29. On the logic of commit fcf25be the cases clock_gap_6ns_after_up and eight_lanes_clock_gap_6ns_after_up failed at typical and fast (`doc/notes/link-retrain-after-clock-loss.md`), and on the logic of commit 7b45000 every case failed until the top was verilated with `--timing` (`doc/notes/link-verilator-timing.md`).

## robslip_link

```
bin/robslip_link --params FILE --case NAME
bin/robslip_link --params FILE --case lane --offset W [--record FOLDER]
bin/robslip_link --params FILE --offsets | --cases | --speed
bin/robslip_link --list
```

| Mode | Output |
|---|---|
| `--case NAME` | The case's figures for each lane (prefixes `a_to_b_` and `b_to_a_`), then `pass NAME: reason` or `FAIL NAME: reason`. Exit 1 when the case fails |
| `--case lane --offset W` | The lane bench's case: the default run with die A's word framing W and die A's source origin at `start_s`. Prints the figures of the lane into B without a prefix and the model eye at B's trained code |
| `--offsets` | The eight-lane build from the 16 offsets (eight_lanes_offset_0 to _15), each with its codes and `align_word_clocks`, then `lanes`, `offsets_aligned`, `corrections_distinct` (distinct swap + 2 slips + 8 half among the aligned ones), `deskew_word_clocks` and `align_word_clocks`, the worst of both directions. An offset that never aligned counts as the length of its run (7,500 word clocks). Then each lane into B: `laneK_eye_height_mv` and `laneK_eye_width_ui`, the smallest over the aligned offsets of its eye at B's trained code (as `robslip_lanes` measures it, with the neighbours' crosstalk), and `laneK_prbs_errors`, its errors over them. `latency_ns` and `latency_lane` are the worst latency over both directions, every lane and the aligned offsets. The 32 cases with a lane a UI late or early follow, and `latency_ui_apart_ns` is their worst over the lanes into B. Exit 1 when an offset fails, 2 when a case could not run or no latency was found |
| `--cases` | A line per case, `pass` or `FAIL` with its reason, then `cases` and `failures`. Exit 1 only when a case could not run |
| `--speed` | offset_5 with `simulated_us`, `simulated_bits` (both directions), `cpu_s` and `bits_per_cpu_second` |

| Figure | Meaning |
|---|---|
| `deskew_code` | B's dly after training, from its codes register |
| `slips`, `swap`, `half` | B's codes register |
| `word_clk_parity` | Parity of `m + floor(s / 4)` at the last rise of B's word_clk, where `m` is the strobe index and `s` the slips taken. It is the parity of the strobe index that a lane which applied only `slips` toggles would see, since four slips move the strobes by one |
| `run_low`, `run_high` | The accepted run, from the run register |
| `align_word_clocks`, `deskew_word_clocks` | B's align and deskew time registers |
| `retries`, `checker_errors` | B's retry and error registers |
| `prbs_errors`, `prbs_bits` | The model's PRBS7 check of the lane into B |
| `eye_height_mv`, `eye_width_ui`, `eye_center_ui` | The model eye of the lane into B |
| `sample_offset_ui` | Sampling instant less the eye centre, mean of both edges, in UI. `sample_offset_rise_ui` and `sample_offset_fall_ui` are the two edges alone |
| `lane_status`, `lane_slips` | An eight-lane die's lane_status and lane_slips registers |
| `laneK_prbs_errors`, `laneK_latency_ns` | Lane K's PRBS7 errors and worst word latency in an eight-lane case |

`--record FOLDER` writes B's tree outputs as `strobes.txt` (one line a strobe, its time, the slips taken modulo 4 and q0 to q7) and the bits die A sent as `sent.txt`, in the form that `lane_words` reads.

## Model eye

The model eye is taken from the superposition `v(t)` of the lane into B, with crosstalk and both rails at the corner's value, on a 1 ps grid. The bits are PRBS7 from seed 0x7F. The window starts 16 UI after bit 0, at a bit boundary at the source, and covers two PRBS7 periods (254 UI). It is measured by `measure_eye` with a threshold of 0 V, as the lane measures its transistor eye. The sampling instants of both edges at the trained code, aperture included, are folded onto the UI from the window's start and averaged on the circle. The lane bench's own `sample_offset_ui` adds `slicer_aperture_s` to the ck crossings of the transistor lane in the same way, so both give where the decision falls against the eye centre.

## Timing margin

The model has no noise, so the timing margin at a BER of 1e-12 is an estimate. `robslip_margin` takes the deterministic eye of each slicer from the superposition at the trained code, narrows it by bounded jitter, adds Gaussian jitter, and measures the distance from the trained sampling instant to the points where the bathtub reaches 1e-12. The blocks bench runs it at the code that training finds at its corner.

```
bin/robslip_margin --params FILE --code C --clock-jitter-s S --slicer-offset-3sigma-v V
                   --duty-mismatch-3sigma-pct P [--drift-vdd-v V] [--drift-temp-c C]
                   [--retrain-s S] [--bathtub FILE] [--scans FILE] [--grid FILE]
```

| Input | Meaning | Source in the blocks bench |
|---|---|---|
| `--code` | Trained deskew code | the lane case of `robslip_link` at the corner |
| `--clock-jitter-s` | Random jitter of the clock path at that code, s rms | `clock_jitter` in `benches/jitter.py` |
| `--slicer-offset-3sigma-v` | Slicer offset under mismatch, the mean's size and 3 sigma, V | 10 samples of `benches/slicer.sp` at the bench's own corner (`benches/mismatch.py`) |
| `--duty-mismatch-3sigma-pct` | Duty-cycle error at ck under mismatch, 3 sigma, % of the clock period | 10 samples of a lighter copy of `benches/clk_rx_duty.sp` at the bench's own corner |
| `--retrain-s` | Retraining time, printed as `retrain_time_us` | deskew and alignment word clocks of the worst of the 16 offsets, 8 ns each |
| `slicer_resolution_v` | Smallest slicer input that gives a full decision | the parameter file |
| `--drift-vdd-v`, `--drift-temp-c` | Change of the receiving die's vdd and temperature since training | 0 by default |

Every input but the drift must be given. A missing option exits 2 and a missing or invalid term exits 1, each with a message and no figure.

| Assumed amplitude | Value |
|---|---|
| Supply noise on the receiving die's vdd | 20 mV peak to peak |
| Supply noise on each vddq | 10 mV peak to peak |
| Each vddq from its nominal value | 5%, the two dies at opposite ends |
| Random jitter of the far die's clock | 2 ps rms |
| Transition density of PRBS7 | 0.5 |

### Eye of each slicer

The rising slicer decides the odd source edges and the falling slicer the even ones, each at its own instant, so the nominal duty-cycle error of the clock path is in the eye. Over two PRBS7 periods after 16 UI (seed 0x7F, as for the model eye), edge `n` is decided at `t_s(n) + tau` with

    t_s(n) = t_n + D(n) + d(n, c) + slicer_aperture_s

and must give bit `n + k`, where `k = round((D + d + slicer_aperture_s - t_c) / UI)` and `t_c` is the centre of `pulse_v` between its half-height crossings. The slicer's eye is the range of `tau` about 0 in which every decision lies beyond the band

    v(t_s(n) + tau) - theta > r  for a 1,     v(t_s(n) + tau) - theta < -r  for a 0

where `v` is the slicer input of the model (pulse and crosstalk), `theta` the threshold and `r` the slicer's resolution. The edges are found in 1 ps steps from `tau = 0` and bisected to 1 fs. When `tau = 0` is not inside the eye, the widest open range within a UI of it is taken, and when there is none the eye is closed.

The threshold error is taken in two directions, and for each slicer the one that gives less margin counts. With `a` = 5% and `e` half the vddq noise over `vddq_v`:

| Direction | Sending rail | Receiving rail | Threshold `theta` |
|---|---|---|---|
| up | `vddq_v (1 - a - e)` | `vddq_v (1 + a + e)` | `slicer_offset_v + x` |
| down | `vddq_v (1 + a + e)` | `vddq_v (1 - a - e)` | `slicer_offset_v - x` |

where `x` is the 3-sigma offset. The rails enter through `s_tx`, `s_rx` and `L` of the slicer input, so the sending rail also scales the swing. The threshold's move against the pad's mid-swing is printed as

    vref_rails_apart = a (vref_v + midswing_v)
    vddq_noise_threshold = e (vref_v + midswing_v)
    threshold_shift = vref_rails_apart + vddq_noise_threshold + x

### Jitter and the bathtub

The bounded terms are peak to peak and narrow each side of the eye by half their sum `J`:

    duty_mismatch = P / 100 * 2 UI
    supply_jitter_pp = |dG/dV (c, temp_c, vdd_v)| * A_vdd
    tL = left + J / 2,   tR = right - J / 2

where `dG/dV` is the drift table's supply slope at the trained code and `A_vdd` the vdd noise. The duty-cycle term counts half of the 3-sigma spread of fall against rise on each edge. The Gaussian terms add in squares, the far die's jitter reaching the slicer through the clock path's delay as the difference of two edges:

    sigma = sqrt(sigma_clock^2 + (sqrt(2) * 2 ps)^2)

    BER(tau) = rho / 2 * [Q((tau - tL) / sigma) + Q((tR - tau) / sigma)]

with `rho` = 0.5. The bathtub is lowest at `(tL + tR) / 2`, and the 1e-12 points `pL`, `pR` are found by bisection on either side of it. The sampling point is the drift since training, `s = drift(c, temp_c + dT, vdd_v + dV)` as in the clock path, and

    timing_margin = 2 * min(s - pL, pR - s)

which is negative when the sampling point lies outside the 1e-12 points. When the bathtub never reaches 1e-12, both points sit at its lowest point. The printed margin is the worst of the four eyes (two slicers, two directions). Because it is measured from the trained instant, the centring error of the trained code counts in full.

### Scans

The scans start from the trained sampling instant with the assumed amplitudes, and each level is interpolated linearly between scan points. A level not reached within a scan is printed as the scan's end, with a line that says so.

| Scan | Range | Step | Figures |
|---|---|---|---|
| vdd change since training, each sign, inside the drift table's supplies | 0 to 100 mV | 1 mV | `drift_vdd_lower_0p3ui_mv`, `drift_vdd_higher_0p3ui_mv`, the same for zero, and `drift_vdd_0p3ui_mv`, `drift_vdd_zero_mv`, the nearer of the two |
| Temperature change since training, each direction within -40 to 105 C | from `temp_c` to either end | 1 C | `drift_temp_hot_0p3ui_c`, `drift_temp_cold_0p3ui_c`, the same for zero, and `drift_temp_0p3ui_c`, `drift_temp_zero_c`, the nearer of the two |
| vdd noise | 0 to 60 mV peak to peak | 1 mV | `noise_vdd_0p3ui_mv` |

A direction with no room inside -40 to 105 C (hotter at slow, colder at fast) is left out with a line. The nearer of two directions is the one reached, so a crossing reached on one side only is reported as reached (`nearer_crossing`).

### Training anywhere in the range

The lane may be trained anywhere in -40 to 105 C and 1.71 to 1.89 V and then run anywhere else in it. With the eye, jitter and noise terms of the corner held at every point, the margin of a lane trained at `P0` and run at `P1` is `timing_margin` at `s = drift(c, P1) - drift(c, P0)`, on a grid 1 C and 2.5 mV apart.

| Figure | Meaning |
|---|---|
| `range_worst_margin_ui` | The least margin over every training and running point, with a line naming both |
| `range_temp_0p3ui_c`, `range_temp_zero_c` | The smallest change of temperature alone, from any training point, at which the margin falls to 0.3 UI or zero; the span of the range, with a line, where none does |
| `range_vdd_0p3ui_mv`, `range_vdd_zero_mv` | The same for vdd alone |
| `range_combined_0p3ui_c`, `range_combined_0p3ui_mv`, and `_zero_` | Both together: the smallest share `k` of the two single limits (the span where a limit is not reached) such that some pair with `|dT| <= k dT_limit` and `|dV| <= k dV_limit` reaches the level, given as `k dT_limit` and `k dV_limit` |
| `retrain_time_us` | The retraining time given by `--retrain-s` |

A line says whether a change across the whole range keeps 0.3 UI or needs retraining. `--grid` writes the margin for training at each point of -40, -7, 27, 66 and 105 C by 1.71, 1.80 and 1.89 V and running at each.

### Output

| Figure | Meaning |
|---|---|
| `assumed_*`, `transition_density`, `ber_target` | The assumed amplitudes and the target |
| `q_at_target` | `Q^-1(2 * ber_target / rho)`, the distance of one edge's 1e-12 point in sigma |
| `vref_rails_apart_mv`, `vddq_noise_threshold_mv`, `slicer_offset_3sigma_mv`, `threshold_shift_mv`, `slicer_resolution_mv` | Threshold terms |
| `duty_mismatch_ps`, `supply_slope_ps_per_mv`, `supply_jitter_pp_ps`, `bounded_pp_ps` | Bounded terms, peak to peak, and the supply slope at the code |
| `clock_jitter_rms_ps`, `far_die_jitter_rms_ps`, `total_rj_rms_ps` | Gaussian terms |
| `drift_vdd_mv`, `drift_temp_c`, `drift_ps` | The drift given and the move of the sampling point |
| `rise_eye_left_ui`, `rise_eye_right_ui`, `rise_margin_ui`, and `fall_` | Each slicer at its worse direction |
| `eye_left_ui`, `eye_right_ui` | Deterministic eye edges of the case that sets the margin, from the trained instant |
| `bounded_left_ui`, `bounded_right_ui` | `tL` and `tR` |
| `target_left_ui`, `target_right_ui` | `pL` and `pR` |
| `sample_point_ui`, `timing_margin_ui` | `s` and the margin |

`--bathtub` writes `log10 BER` against the offset from the trained instant, -0.75 to 0.75 UI, one block a slicer at its worse direction. `--scans` writes the margin against the signed vdd change, the signed temperature change and the vdd noise, one block a scan. Both files have the block layout that `doc/plots/bathtub.py` and `doc/plots/margin_scan.py` read.

## Eight lanes

`robslip_lanes` estimates eight data lanes that share one forwarded clock, without the logic. Every lane is built from the same corner's parameter file, and the lanes differ only by their skew, their slicer offsets and their neighbours. The clock path is shared, so one deskew code serves all eight.

```
bin/robslip_lanes --params FILE --code C --clock-jitter-s S --slicer-offset-3sigma-v V
                  --duty-mismatch-3sigma-pct P [--seed N]
```

`--code` is the single lane's trained code (`deskew_code` of the lane case of `robslip_link`), and the jitter, offset and duty-cycle terms are those of `robslip_margin`. `--seed` is 1 by default. A missing or garbled option exits 2, and a missing or garbled parameter file or a term out of range exits 1, each with a message and no figure.

### Lanes

Lane `k` sends the reference PRBS7 (seed 0x7F) advanced by 16 k bits, as the logic seeds its lanes. Its data reaches the slicers later than the single lane's by `a_k`, and slicer `r` (rising or falling) of lane `k` samples edge `n` at

    t_s(n) = t_n + D(n) + d(n, c) + slicer_aperture_s + spine_k + ap_k,r

    a_k = trace_k + bump_k + driver_k
    e_k,r = a_k - spine_k - ap_k,r

where `e_k,r` is the slicer's skew against its data. A positive skew (late data) moves the lane's run to higher codes. The slicer decides 1 when `v_k(t_s) - slicer_offset_v - o_k,r > 0`, where `o_k,r` is its drawn offset. The slicer input of lane `k` is that of one lane with its own bits, delayed by `a_k`, and the crosstalk of its neighbours `j`:

    v_k(t) = L + s_tx * sum_i b_k,i * pulse(t - t_i - a_k - pulse_start_s) + s_tx * sum_j x_j(t)

The bumps are assumed in the order clock, lane 0 to lane 7. Lane 0 takes the clock line's `crosstalk_v` as the single lane does, lanes 1 to 6 have a data lane on each side, and lane 7 has lane 6 alone. The parameter file holds no data lane's crosstalk response, so a data neighbour is given the clock line's response split into the response to one edge,

    e(tau) = (crosstalk(tau) - crosstalk(tau + UI)) / 2    for 0 <= tau < UI, 0 elsewhere

with `tau` counted from a rising source edge. Neighbour `j` applies `e` at each of its transitions, positive for a rise and negative for a fall, delayed by `a_j` and times an assumed scale of 1, since the data and clock lines use the same driver and the same coupled pair. The part of `crosstalk_v` that is equal in both half periods is left out and printed as `dropped_even_crosstalk_mv`. The response of a data line to a single bit on its neighbour is a missing measurement, and the tool says so in its output.

### Skew and offsets

| Term | Value | Taken as | Each lane | Seed |
|---|---|---|---|---|
| Package trace, matched within 0.1 mm | 1 ps | bound | uniform from 0 to 1 ps | 100 N + 1 |
| Bumps and escape routing | 5 ps | bound | uniform from 0 to 5 ps | 100 N + 2 |
| Clock spine, lane 0 to lane 7, an estimate until drawn | 5 ps | bound | `spine_k = 5 ps * k / 7` | none |
| Driver delay under mismatch, assumed | 5 ps | 3 sigma | normal | 100 N + 3 |
| Slicer aperture under mismatch, assumed, each slicer | 5 ps | 3 sigma | normal | 100 N + 4 |
| Slicer offset under mismatch, each slicer | `--slicer-offset-3sigma-v` | 3 sigma | normal | 100 N + 5 |
| Slicer clock-to-output under mismatch, assumed | 10 ps | 3 sigma | not drawn | none |

The first three values are those of the table of lane-to-lane skew in the robslip architecture (section Eight lanes). Layout terms are taken as bounds and mismatch terms as 3 sigma. The slicer offset's 3 sigma is the blocks bench's own 10 samples at its corner (`benches/mismatch.py`, the mean's size and 3 sigma), and the slicer bench's 18.7 mV (typical, 10 samples) in the results below. Driver delay, aperture and clock-to-output mismatch are not measured, and the tool prints them as assumed. Clock-to-output mismatch changes when the tree takes a decision and not which bit is decided, so it enters no eye and is left to the tree's own setup and hold.

Each drawn term has its own mt19937_64, seeded with 100 N plus the term's number, and draws in lane order with the rising slicer first. A uniform draw is the top 53 bits of one output, and a normal draw comes from the Box-Muller transform of two uniform draws, so the draws depend only on the generator that the C++ standard defines. The default seeds are 101 to 105.

### Common run

A lane is open at a code when each of its slicers decides every edge of two PRBS7 periods after 16 UI correctly, with both rails at the corner's value. The bit that a slicer must decide is fixed by the single lane at the trained code, `k = round((D + d(C) + slicer_aperture_s - t_c) / UI)` as in the timing margin, so a lane a UI away is not open. The common run is taken from the codes at which every lane is open, by the logic's rule (the lowest complete run within 2 codes of the widest), and the eight lanes train to its centre. Its width is printed in codes and in ps, the latter the delay from its lowest to its highest code, averaged over both code tables. The single lane's run is found the same way.

Each lane's eye is taken at the eight lanes' code, at the lane's own instants and thresholds. The height is the smallest slicer input of a 1 less the largest of a 0 at the instants, and the width is the open range about the instants with no band, both at the lane's worse slicer. The PRBS7 check counts the wrong decisions of each lane over 4,096 bits at that code. The model has no noise and the pattern repeats every 254 bits, so a count of zero proves no low error rate.

### Margin

The common centre lies midway between the earliest and the latest slicer, and the skew spread is

    S = max e_k,r - min e_k,r

so no slicer lies more than `S / 2` from the centre. Each lane's four eyes (two slicers, the threshold moved up and down, with the terms and search of the timing margin) are found in the lane's own frame, with its instants at the trained code moved by `a_k`, so that the lane sits against its own data as the single lane does, with its neighbours' crosstalk. The spread is added to the bounded terms,

    tL = left + (J + S) / 2,   tR = right - (J + S) / 2

and the bathtub, the 1e-12 points and the margin follow as for one lane, with no drift. `timing_margin_ui` is the worst lane's margin. Because every lane is held `S / 2` off on both sides at once, the estimate is pessimistic by up to `S / 2` for lanes near the centre. It also takes the single lane's centring at the trained code for every lane. `table_timing_margin_ui` repeats the margin at the widest spread that the table allows, the bounds added and the mismatch terms as the 3-sigma difference of two lanes:

    S_table = 1 + 5 + 5 + sqrt(2 * (5^2 + 5^2)) = 21 ps

### Output

| Figure | Meaning |
|---|---|
| `seed`, `trace_seed` to `offset_seed` | `--seed` and the seed of each term |
| `assumed_*`, `slicer_offset_3sigma_mv` | The spread terms of the table above |
| `edge_crosstalk_peak_mv`, `dropped_even_crosstalk_mv` | The largest value of `e` and the part of `crosstalk_v` left out |
| `single_run_low`, `single_run_high`, `single_run_codes`, `single_run_ps` | The single lane's run |
| `common_run_low`, `common_run_high`, `common_run_codes`, `common_run_ps` | The common run. With no code open on every lane, only `common_run_codes = 0` is printed and the lanes are taken at the trained code |
| `run_loss_codes`, `run_loss_ps` | Single run less common run |
| `eight_lane_code` | Centre of the common run |
| `laneK_skew_ps` | `a_k - spine_k` |
| `laneK_aperture_rise_ps`, `_fall_ps`, `laneK_offset_rise_mv`, `_fall_mv` | The lane's slicer draws |
| `laneK_eye_height_mv`, `laneK_eye_width_ui`, `laneK_prbs_errors` | The lane at the eight lanes' code |
| `prbs_bits_per_lane`, `prbs_errors` | Bits decided on each lane and the errors of all lanes |
| `single_lane_margin_ui` | `robslip_margin`'s margin at the trained code with no drift |
| `skew_earliest_ps`, `skew_latest_ps`, `skew_centre_ps`, `skew_spread_pp_ps` | The slicers' skews, their centre and `S` |
| `bounded_pp_ps` | `J + S` |
| `laneK_margin_ui`, `worst_lane`, `eye_left_ui`, `eye_right_ui`, `timing_margin_ui` | Each lane's margin, the worst lane, the edges of the eye that sets its margin, and the eight-lane margin |
| `table_spread_pp_ps`, `table_timing_margin_ui` | `S_table` and the margin at it |

The margin's other terms are printed under the names of `robslip_margin`.

### Results

The model at seed 1, from `bin/robslip_lanes --params ../tests/cases/params_CORNER.txt --code C --clock-jitter-s J --slicer-offset-3sigma-v 0.0187 --duty-mismatch-3sigma-pct 5.16`. C is `deskew_code` from `bin/robslip_link --params ../tests/cases/params_CORNER.txt --case lane --offset 5`, and J is the clock path's jitter at that code as the datasheet gives it (1.03, 1.49 and 0.74 ps rms). The single lane's runs equal the runs that the logic accepted in those lane cases, and the single lane's margins equal the datasheet's.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Trained code and eight lanes' code | 51 | 38 | 60 |
| Single lane's run | 32 to 70, 453.8 ps | 25 to 51, 448.1 ps | 30 to 91, 462.0 ps |
| Common run | 33 to 69, 430.1 ps | 26 to 51, 432.2 ps | 31 to 90, 446.8 ps |
| Lane eye heights | 165.8 to 167.4 mV | 169.8 to 171.3 mV | 156.2 to 157.9 mV |
| Lane eye widths | 0.945 to 0.972 UI | 0.958 to 0.977 UI | 0.935 to 0.962 UI |
| PRBS7 errors, 4,096 bits a lane | 0 | 0 | 0 |
| Skew spread `S` | 14.0 ps | 14.0 ps | 14.0 ps |
| Single lane's margin at 1e-12 | 0.532 UI | 0.469 UI | 0.477 UI |
| Eight-lane margin at 1e-12 | 0.495 UI (lane 0) | 0.441 UI (lane 0) | 0.445 UI (lane 1) |
| Eight-lane margin at the table's 21 ps | 0.481 UI | 0.427 UI | 0.431 UI |

Besides the drawn spread of 0.028 UI, the neighbours' crosstalk, which the single lane does not have, moves the worst lane's margin by -0.010, +0.001 and -0.004 UI at typical, slow and fast.

### Tests

The lanes' tests use the synthetic trapezoid without crosstalk, whose slicers are right only between the 100 ps edges, so each lane's run follows from its skew by hand. A known set of skews gives the common run and the spread, and a spine on one lane moves the run the other way. Eight lanes without spread and with the clock line's crosstalk on each give the single lane's eyes, run and margin, and a spread narrows a known eye's margin by exactly itself. The worst lane is picked in both orders, one lane whose slicer never decides a 1 empties the common run, and the same seed gives the same draws twice. The tool is run on a synthetic file, and fails on every missing option, on garbled options, on a missing file and on a missing or garbled key.

## Latency and the lane replay

`lane_words` replays the tree outputs of the transistor lane through a Verilator build of `rx_word` and finds where the words align and how long they take.

```
bin/lane_words --params FILE --strobes FILE --bits FILE --pad-start T --code C [--settle N]
               [--swap S --half H --parity P --slips K --framing W]
```

| Input | Form |
|---|---|
| `--params` | The corner's parameter file, for `start_s`, `ui_s` and `tree_strobe_s` |
| `--strobes` | One line per falling edge of ck4: time in s, skip state 0 to 3, q0 to q7 as 8 characters of 0 and 1. Times must increase, the record must start in state 0, and each change of state is one toggle (the state rises by 1 modulo 4) |
| `--bits` | The bits sent, bit 0 first, as 0 and 1 characters |
| `--pad-start` | Time at the RX pad of the start of bit 0 |
| `--code` | The deskew code the lane ran at, whose delay is taken off the strobe times before they are counted |
| `--settle` | Words skipped at the start of each replay, 1 by default |

The record is cut into runs of strobes in one skip state. For each of the first four runs (0 to 3 toggles), each swap and each half phase, `rx_word` is reset 4 strobes before the run, its reset is released 1 to 3 strobes later so that word_clk rises at strobes whose index has the half phase's parity, and the words it takes inside the run are kept. The strobe index counts as in the model, `round((t - code_delay_s[C] - start_s - tree_strobe_s - 2 UI T) / 8 UI) + floor(T / 4)` for a strobe at `t` after `T` toggles.

The kept words align at framing `F` when every word after the settling ones equals the sent word starting at bit `p`, `p` rises by 16 from word to word, and `F = p mod 16`. The first word's `p` is the latest position whose bits had all reached the pad before the word was taken and whose latency is under 40 ns, well short of a PRBS7 period. The latency of a word is

    latency = t_word + 1 ns - (pad_start + p * UI)

where `t_word` is the clk_hw edge at which the word register takes it and 1.6 ns is the assumed clock insertion of the logic. An alignment's latency is its worst word.

| Result | Meaning |
|---|---|
| `slipsT_swapS_halfH_framing`, `slipsT_swapS_halfH_latency_ns` | Each alignment found |
| `alignments` | Distinct framings found. The tool exits 1 unless it is 16 |
| `latency_ns` | Worst latency of all alignments found |
| `aligned_words` | With `--swap`, `--half`, `--parity`, `--slips` and `--framing`: words after settling, in the run after `slips` toggles, equal to the sent word at framing W. In this form the tool prints only `aligned_words` and `replayed_words` and looks for no other alignment |
| `replayed_words` | The words after settling in that run |

A missing or garbled file, a skip state that jumps, or a record that does not start in state 0 fails with exit 1.

## Parameters

The parameter file is read by `read_parameters` (`parameters.hpp`). Every key of the contract must be present once with a number (or `corner`, a name), the first line must be a comment, and unknown keys are ignored. `read_drift_table` reads a drift table file alone and refuses any other key. Lists must have their lengths: `pulse_v` 12 UI or more at a step of at most 5 ps, `crosstalk_v` one clock period, the two code tables 128 values starting at 0. `tree_strobe_edge` must be a whole number.

| Key | Used for |
|---|---|
| `vdd_v`, `vddq_v`, `temp_c` | Reference of the drift terms and of the rail scaling |
| `ui_s`, `start_s` | Source timing, the eye window, the strobe index |
| `level_zero_v`, `pulse_step_s`, `pulse_start_s`, `pulse_v` | Slicer input |
| `crosstalk_step_s`, `crosstalk_v` | Slicer input |
| `vref_v` | Rail scaling |
| `clock_rise_delay_s`, `clock_fall_delay_s`, `code_delay_s`, `code_delay_fall_s` | Sampling instants |
| `drift_codes`, `drift_temps_c`, `drift_vdds_v`, `drift_delay_code<c>_s` | The drift table |
| `slicer_aperture_s`, `slicer_offset_v` | Sampling instant and decision |
| `tree_strobe_s`, `tree_strobe_edge` | Strobe times and the edge of each q |
| `midswing_v`, `slicer_resolution_v` | Timing margin only |
| `skip_latency_s`, `skip_slip_ui` | Skips |

`vref_error_v`, `duty_cycle_error_pct`, `slicer_clk_to_q_s`, `slicer_clk_to_q_small_s` and `tree_latency_s` are read and checked but do not enter the model. The decisions are instantaneous, with no noise, jitter or metastability, so the model's bit errors come from the eye and the timing alone.

## Eye measurement

`eye_measure` measures the eye of one waveform written by the ngspice `wrdata` command. The waveform is the slicer's differential input (data pad minus vref), so the default threshold is 0 V.

```
bin/eye_measure --ui 5e-10 --from 40e-9 --to 160e-9 [--threshold 0] [--column 2] slicer.txt
```

| Option | Meaning |
|---|---|
| `--ui SECONDS` | Unit interval (required) |
| `--from T`, `--to T` | Start and end of the measured window in s (required) |
| `--threshold V` | Decision threshold, 0 V by default |
| `--column N` | Column that holds the value, counted from 1, 2 by default |

Column 1 must be the time in s. `wrdata` writes two columns for one vector and repeats the time column before every further vector, so the second of two vectors is column 4. The file must hold numbers only, so `wr_vecnames` must not be set. Blank lines are skipped.

The width is found first. Every threshold crossing in the window is located by linear interpolation between samples, and its time is folded modulo the UI, taking `--from` as phase 0. The eye width is the largest gap between neighbouring folded phases on the circle, and the eye centre is the middle of that gap. The height is then taken at the centre phase. The waveform is interpolated once per UI across the window, and the height is the smallest sample above the threshold minus the largest sample below it. A sample exactly on the threshold counts on both sides, so it closes the eye.

| Result | Unit | Meaning |
|---|---|---|
| `eye_height_mv` | mV | Vertical opening at the eye centre |
| `eye_width_ui` | UI | Largest gap between folded crossings |
| `eye_center_ui` | UI | Centre phase modulo the UI, from `--from` |
| `eye_crossings` | | Threshold crossings in the window |
| `eye_uis` | | Samples taken for the height |

Note that the width counts every crossing in the window, including those that ISI moves, and that the height is taken at one phase only. The tool exits with status 1 and a message on stderr, and prints no result, in these cases:

- the file is missing, empty or holds a single sample
- a line holds text, a NaN or an infinite value, or a different number of columns from the first line
- time does not strictly increase
- the window is shorter than 16 UI or extends past the data
- the window has no crossing, or the centre samples all lie on one side of the threshold

A usage error exits with status 2.

## PRBS7

The sequence is x^7 + x^6 + 1 with a period of 127 bits, in Fibonacci form. The state holds 7 bits b[6] to b[0]. Each step forms b[6] xor b[5], shifts it in at b[0] and outputs it. Every output bit is therefore the xor of the bits 6 and 7 before it, which matches the checker in the logic. From seed 0x7F the sequence starts `0000001000001100`. Every nonzero seed gives a rotation of the same sequence, with 64 ones in each period.

`prbs_gen` prints the sequence as one line of `0` and `1` characters.

```
bin/prbs_gen --seed 0x7F --count 254
```

| Option | Meaning |
|---|---|
| `--seed S` | Initial state, 1 to 127, decimal or with a `0x` prefix (required) |
| `--count N` | Number of bits, 1 or more (required) |

`prbs_compare` checks received bits against every rotation of the sequence and reports the rotation with the fewest mismatches. A rotation R compares received bit i with bit (R + i) mod 127 of the sequence from seed 0x7F. Where two rotations tie, the lower one is reported.

```
bin/prbs_compare --bits received.txt
```

The file holds `0` and `1` characters, and whitespace and line breaks are ignored.

| Result | Meaning |
|---|---|
| `prbs_bits` | Received bits compared |
| `prbs_errors` | Mismatches at the best rotation |
| `prbs_rotation` | Best rotation, 0 to 126 |

The tool fails with status 1 on a missing or empty file, on any other character, and on fewer than 127 bits, because a shorter record cannot fix the rotation.

## Tests

The tests in `tests/` build their inputs in the test, and none reads a file from `tests/cases/`. Piecewise-linear NRZ waveforms with known levels, edge times, offsets and jitter give the expected height, width and centre, and PRBS records with known rotations and flipped bits give the expected counts. The tools are run on files written to a temporary folder, so option parsing and the failure cases are covered as well.

The data lanes' tests use the same synthetic file with two lanes of different PRBS7 seeds: a data delay of a UI gives the bit before and a clock delay of a UI the bit after, an aperture and an offset act on their own slicer only, a neighbour's step gives the split edge response at a quarter of the clock period, a dead lane decides 0 and sends no crosstalk, and an error rate of 0.25 flips about a quarter of 8,000 decisions, the same ones for the same seed. An error rate outside 0 to 0.5, a neighbour outside the set and a missing stream fail, and so does an odd count of uncounted edges, whose even count moves the strobes by exactly that many edges. The latency tests take a word at 30 ns whose first bit starts at the pad at 17 ns (14.6 ns with the 1.6 ns of insertion, and -11.4 ns with the times swapped), pick the worst of a table whose largest value sits in either row and column, and fail on an empty, ragged, infinite or NaN input. The word check's latency is the worse of two matched words taken in either order, and a word with an error counts none.

The link model's tests use a synthetic parameter file made in `tests/synthetic_parameters.cpp`: a trapezoid pulse of known height and edge, a sine of crosstalk, a code step of 15 ps and a known tree strobe. From these the sampled bit of each edge, the strobe times, the eye's height, width and centre, the code runs and the accepted run are known by hand. The latency tests build strobe records from a known mapping of edges to sent bits, with known times, so the framing and the latency of every alignment are known. The model's own tree outputs, written with `--record`, are replayed through `lane_words` at the codes the logic found, and every replayed word must be a sent word at die A's framing.

The margin tests give eyes and jitter of known size, whose 1e-12 points and margin follow from the Q function by hand, with the eye's edges, the two slicers and the two threshold directions each in both orders. The synthetic trapezoid without crosstalk gives each slicer's eye at any threshold and band: a threshold `x` from the mid-level and a band `r` narrow each side by the edge time times `(|x| + r)` over the pulse height.
