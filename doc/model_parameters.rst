Link model parameters
=====================

The link model takes the behaviour of the transistor blocks from one parameter file per corner.
The blocks bench (``python3 benches/lane.py blocks``, which signoff runs at each corner) makes
the file on the schematic netlists with the corner's models, supplies and temperature, and writes
it as ``params.txt`` in its run folder. The lane bench trains on the committed file of its corner,
which the blocks bench holds to the fresh measurement: ``params_change_ps`` is the largest change
of any timing parameter (project row params_change, at most 3 ps) and ``params_level_change_mv``
that of any level, pulse or crosstalk sample (project row params_level_change, at most 1 mV).
``make params`` (``benches/make_params.py``) runs the blocks bench at typical, slow and
fast, one corner after the other, and keeps each file as ``tests/cases/params_<corner>.txt``.

The measurements are made by ``benches/params.py``. Its runs go four at a time, the deskew code
run (``benches/blocks/deskew_codes.sp``) among them, each ngspice on one thread.

The drift table is too costly for every run: 15 clock-path runs a corner. ``make drift``
(``benches/make_drift.py``) runs the command bench ``drift`` (``benches/drift.py``) at every
temperature and supply of the grid through ``signoff sim ... --at``, writes
``tests/cases/drift_<corner>.txt`` with a first line naming the command and the commit, and
copies the table into the corner's parameter file. ``make params`` copies the committed table
in again, so either may run first. No row names the drift bench, so ``signoff run`` leaves it
out. The blocks bench runs the same clock-path deck at the corner's own temperature and supply,
which is a point of the grid, and at 46 C and 1.755 V, which lies between the grid's
temperatures and supplies, and holds the first to the table's entry (``drift_table_change_ps``,
project row drift_table_change, at most 3 ps) and the second to the model's interpolation of the
table (``drift_interpolation_ps``, project row drift_interpolation, at most 3 ps). It prints the
bilinear interpolation's error beside it (``drift_bilinear_ps``).

File format
-----------

The file is plain text with one ``name = value`` or ``name = v1 v2 ...`` a line, and ``#``
starts a comment. Its first line is a comment that names the generator and the corner. Every key
below appears exactly once, in SI units. The bench reads the file back as the model does before
it reports success, and ``make params`` checks each copy again.

Parameters
----------

The bench clock source sends edge n at START + n UI (odd edges rise), and the bench data source
launches bit i at START + i UI. Both have 40 ps edges behind 50 ohm. "Slicer input" is pad_d less
vref.

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Key
     - Meaning
     - Run
   * - corner, vdd_v, vddq_v, temp_c
     - the corner's name, supplies and temperature
     - signoff
   * - ui_s, start_s
     - 0.5 ns and START (1 ns)
     - fixed
   * - level_zero_v
     - slicer input with the data held at 0, mean of the last four clock periods of a 25 ns run
     - channel_zero
   * - pulse_step_s, pulse_start_s, pulse_v
     - response to a single 1 (bit 8) less the run with the data held at 0, from the start of
       the bit's UI at the source, 16 UI at 5 ps
     - channel_pulse, channel_zero
   * - crosstalk_step_s, crosstalk_v
     - one clock period of the slicer input with the data held at 0, less level_zero_v, the mean
       of the last four periods, sample 0 at a rising source edge, 5 ps
     - channel_zero
   * - midswing_v, vref_v, vref_error_v
     - mean of the settled 0 and 1 levels of pad_d, vref, and vref less mid-swing
     - levels
   * - clock_rise_delay_s, clock_fall_delay_s
     - source edge to ck at the slicers (vdd/2), deskew code 0, mean of the edges after
       START + 12 ns
     - receiver
   * - duty_cycle_error_pct
     - 100 (clock_fall_delay_s - clock_rise_delay_s) / 2 UI
     - receiver
   * - code_delay_s, code_delay_fall_s
     - delay of each of the 128 codes less that of code 0, rising and falling edges
     - deskew_codes
   * - drift_codes, drift_temps_c, drift_vdds_v, drift_delay_code<c>_s
     - the drift table: the delay from the clock pad to ck, mean of both edges, at codes 0, 32,
       64, 96 and 127, at -40, -7, 27, 66 and 105 C and at 1.71, 1.80 and 1.89 V, each code's
       line temperature by temperature with the supplies in rising order within each. It is
       copied from ``tests/cases/drift_<corner>.txt`` with a comment naming that file, and the
       bench checks it against clock_corner and clock_off_grid
     - make drift
   * - slicer_aperture_s
     - effective sampling instant less the ck crossing that makes the slicer decide, mean of the
       two slicers
     - slicer_vernier
   * - slicer_offset_v
     - slicer input at which the decision changes, relative to vref's dc value, mean of the two
       slicers, with no mismatch
     - slicer_ramp
   * - slicer_clk_to_q_s, slicer_clk_to_q_small_s
     - ck crossing to the SR latch output (vdd/2), worst of both slicers and both directions, at
       100 mV and 10 mV beyond the slicer's threshold
     - receiver
   * - slicer_resolution_v
     - smallest input against vref's dc level at which both slicers, at either sign, leave both SR
       latch outputs within 10% of their rails and the right way round before the next ck
       crossing ends the evaluation phase
     - slicer_resolution
   * - tree_strobe_s, tree_strobe_edge
     - first falling edge of ck4 after START + 20 ns less START, with no slips, and the source
       edge whose decision q0 holds there
     - receiver
   * - skip_latency_s, skip_slip_ui
     - skp crossing to the first strobe that moves, mean of four toggles, and the mean slip
     - skip
   * - tree_latency_s
     - ck crossing of q0's edge to the last change of q0 before its strobe, worst strobe
     - receiver

Runs
----

Each run is an ngspice deck that ``benches/params.py`` writes into the run folder under the name
in the table. Except where stated, every block is the schematic subcircuit that signoff supplies,
and each is loaded by its next stage.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - Circuit and stimulus
   * - levels
     - Operating points of tx_slice, the package pair, both rx_term and vref_div, with the data
       and clock sources low and then high. A third rx_term driven through 50 ohm gives the
       termination's share of a source, which sets the levels of the bench sources at the pad in
       the other runs.
   * - channel_zero, channel_pulse
     - tx_slice with the clock running, package pair, both rx_term, vref_div, clk_rx on the clock
       pad (its output loaded by a kit inverter of the deskew line's input size) and both
       StrongARM slicers on pad_d and vref. The slicers are held in reset, so their kickback stays
       out of the channel response; it is part of the slicer offset.
   * - slicer_ramp
     - A bench clock through a kit inverter pair and clk_buf drives both slicers, their SR
       latches, the retiming latch and div2. The data reaches the pad through 50 ohm with rx_term,
       the package's 150 fF and the wire, and vref comes from vref_div. Each slicer sees vref + x
       and vref - x in turn, so half its decisions are 1. x is held at -4 mV for 40 ns while the
       kickback on vref settles, then ramps to +4 mV over 32 ns. The offset is resolved to
       0.25 mV.
   * - slicer_vernier
     - The same circuit. Every bit changes by 200 mV around the slicer's threshold, and the step
       before each decision moves by 3 ps from one decision to the next, from 20 ps before to
       100 ps after the expected ck crossing. The step's crossing at the pad is compared with the
       measured ck crossing. The even slicer sees rising steps and the odd one falling steps.
   * - clock_corner, clock_off_grid
     - tx_slice, package pair, both rx_term, vref_div and clk_rx, then five copies of the deskew
       line, at codes 0, 32, 64, 96 and 127, each with clk_buf, both slicers, the retiming latch
       and div2. Both dies run at the run's temperature and supply: the corner's own in
       clock_corner, 46 C and 1.755 V in clock_off_grid. Delays are taken from the clock pad's
       crossing at its mid-level, since the transmitter's own drift is shared with the data. The
       drift bench runs the same deck at each point of the grid. The receiver run's sampling
       instants use the code 0 delays from the source of clock_corner.
   * - slicer_resolution
     - The circuit of slicer_ramp, with a demux12 on each stream (clocked by ck2) as the SR
       latches' load in rx_slice. Every decision is at vref + x or vref - x, where vref is its dc
       level, so that each slicer sees both signs in turn and every decision changes its SR
       latch. Each run lasts 14 ns, and the decisions from 5 ns on are judged, at least two for
       each slicer and sign. The first run is at 25.6 mV, which must resolve, and eight halvings
       of the bracket from 0 to 25.6 mV follow, so the figure is resolved to 0.1 mV. Each run's
       slowest decision times, or unresolved, go to ``slicer_resolution.txt`` in the run folder.
   * - skip
     - A bench clock through a kit inverter pair and clk_buf, div2, skip_sel, the ck2s buffer and
       the ck4 divider, with the capacitive loads of ``benches/skip.sp``, from the lane's start
       state. skp toggles four times, 10 ns apart, which puts each toggle 1 ns later in the ck4
       period than the one before.
   * - capture
     - Two demux12 cells on a 500 MHz clock from a kit inverter pair, their data through an
       inverter like the retiming latch's output. A bisection of nine steps inside one ngspice
       run finds the setup and hold that each capture edge needs at the pins, for rising and
       falling data. The same window is used for the second stage.
   * - receiver
     - The lane's netlist (tx_slice, package pair, rx_slice) from the lane's start state (the
       dividers, skip_sel and clk_rx's threshold filter) at deskew code 0, with the data driven
       at the receiving pad through 50 ohm and the package's 150 fF. The package's data line ends in its own rx_term. Each bit is held around
       its expected sampling instant at 10 mV or 100 mV beyond the slicer's threshold, two bits of
       each stream small and two large in turn, on a PRBS7 phase chosen so that both streams,
       all four first-stage outputs and q0 change under every divider phase. It runs to
       START + 24.4 ns.
   * - deskew_codes
     - ``benches/blocks/deskew_codes.sp``, unchanged, which also gives the bench's delay_step_ps
       and delay_range_ps rows.

Conditions and limits
---------------------

Every transient uses a 20 ps output step, as the lane does. ngspice then limits its internal step
to 20 ps, and the clock path's delay depends on it: at slow the clock-path run at code 0 gave a
ck edge 13.5 ps later with a 20 ps step than with 10 ps, and 17 ps later than with 5 ps. The
parameters share this error with the lane.

The operating point of the clock-path runs holds the clock pad and clk_rx's threshold filter at the
middle of the clock pad's levels from the levels run, which is the mean of a clock of equal
halves, and p1 and n1 of clk_rx at a low ck_out, so that the filter and
the coupling capacitors behind the input pair start at their running charge
(``doc/notes/clk_rx-coupling-start.md``). The clock starts at once, and the delays are taken from
the last 4.2 ns of 15.5 ns runs. Their operating point needs a 1 Tohm shunt on every node to
converge at the cold corner, which moved the delays by under 2 ps in a comparison at fast. At code 0
the off units of the deskew line float, and the line's delay still creeps by a few picoseconds at
the end of these runs. The blocks bench and the drift bench run the same deck, so the creep is
the same in the table and in its checks.

The deskew line can swallow its first pulse in one clock-path run and not in another. At ss and
-40 C a run's line at code 0 passed no edge for the first receiver edge, so counting the edges
put that run's delays a whole clock period later (``signoff sim signoff/robslip.toml blocks
--corner slow --at temp=-40``, with the earlier slope runs). Each edge's delay is therefore moved
by whole periods to within half a period of a reference before the mean is taken: of the table's
entry or interpolation in the blocks bench, and of the neighbouring grid point in
``make drift``, which goes out from the corner's own point. Neighbours lie 33 to 39 C or 90 mV
apart, which moves the path by far less than half a period. Both say which points they moved.

The receiver run starts from the lane's start state, with the same clk_rx state at the data pad's
mean (``doc/notes/lane-clock-start.md``), and opens with a run-in of four clock periods, as the lane does, so
that the forwarded clock runs from the first moment. Its clock delays come from the edges after
START + 12 ns. The data moves single ck edges there by a few picoseconds, through the slicers'
clock loads, and the bench prints the largest move. The tree measurement picks a phase of PRBS7
whose toggles fall at least a UI after START + 8 ns, where the edge map of ck begins.

The drift tables and what they show are given in ``doc/corners.rst``.

Results
-------

The figures below are from one ``make params`` run on commit c0fedb1 with the slicer's tail at
32 um and the SR latch's pull-ups at 3 um (committed in 3295b3d), schematic netlists with div2 and
skip_sel extracted, three runs of the blocks bench, one at each corner. The files in
``tests/cases/`` name the run in their first line. The bench also prints these figures, under the
names in ``benches/params.py``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Typical
     - Slow
     - Fast
   * - clock_rise_delay_s (ps)
     - 1955.2
     - 3511.9
     - 1524.1
   * - clock_fall_delay_s (ps)
     - 1935.5
     - 3488.8
     - 1515.1
   * - duty_cycle_error_pct
     - -1.97
     - -2.31
     - -0.90
   * - midswing_v (mV)
     - 124.8
     - 118.2
     - 132.6
   * - vref_v (mV)
     - 125.00
     - 118.75
     - 131.25
   * - vref_error_v (mV)
     - 0.19
     - 0.54
     - -1.36
   * - level_zero_v (mV)
     - -125.0
     - -118.7
     - -131.3
   * - peak of pulse_v (mV)
     - 218.8
     - 212.5
     - 225.1
   * - crosstalk_v, peak to peak (mV)
     - 3.46
     - 3.55
     - 2.76
   * - slicer_offset_v (mV)
     - -2.00
     - -1.88
     - -2.12
   * - slicer_resolution_v (mV)
     - 1.5
     - 3.4
     - 1.8
   * - slicer_aperture_s (ps)
     - 39.8
     - 30.3
     - 33.7
   * - slicer_clk_to_q_s (ps)
     - 248.2
     - 291.5
     - 198.7
   * - slicer_clk_to_q_small_s (ps)
     - 320.9
     - 392.8
     - 252.3
   * - tree_strobe_s (ns)
     - 20.150
     - 21.904
     - 23.565
   * - tree_strobe_edge
     - 21
     - 21
     - 29
   * - skip_latency_s (ns)
     - 11.00
     - 9.29
     - 10.79
   * - skip_slip_ui
     - 2.0002
     - 2.0001
     - 2.0002
   * - tree_latency_s (ns)
     - 5.90
     - 6.22
     - 5.70

At slow the temperature slope at code 127 is negative and about seven times that at typical, and the
supply slopes are the largest. In the run of commit d217035 the receiver run's clock delays
differed from the clock-path runs' mean by up to 10 ps (at slow), from the real tree loads, the data
and the shunt. That difference was not measured again.

CPU time
--------

The measurements of ``benches/params.py`` were timed one run after another at each corner (CPU
seconds, shared machine) on commit d217035, before the clock-path runs grew to 15.5 ns and the
receiver run gained its run-in of four clock periods. In the ``make params`` run above the bench
printed blocks_cpu_s = 419, 411 and 483 s at typical, slow and fast. In the bench they ran two at a time beside deskew_codes, which took
longer on its own, so they added CPU time but little wall time; they now run four at a time with
deskew_codes among them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Runs
     - Typical
     - Slow
     - Fast
   * - receiver
     - 93
     - 70
     - 107
   * - clock_hot, clock_cold_high, clock_cold_low
     - 117
     - 96
     - 136
   * - the other ten runs
     - 70
     - 63
     - 75
   * - all of ``benches/params.py``
     - 280
     - 229
     - 318
   * - whole blocks bench with deskew_codes and the model (blocks_cpu_s)
     - 595
     - 554
     - 753
