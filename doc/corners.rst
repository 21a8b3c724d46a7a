Crossed corners
===============

The locked corners pair slow transistors with the hot end and fast transistors with the cold
end, and move the passives with the transistors. The datasheet range (1.8 V and 0.5 V, each
within 5%, from -40 to 105 C) also allows the crossings below, and each block's short decks are
run once at each of them. These runs are not part of CI. ``make crossed`` runs
``python3 benches/crossed.py``, which prints one table and leaves every deck, header and log in
``build/crossed/<crossing>/<deck>/``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 12 12

   * - Crossing
     - Process
     - vdd (V)
     - vddq (V)
     - Temperature (C)
     - res, cap
   * - ss_cold
     - ss
     - 1.71
     - 0.475
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.71
     - 0.475
     - 105
     - low
   * - ff_passives_high
     - ff
     - 1.89
     - 0.525
     - -40
     - high
   * - ss_passives_low
     - ss
     - 1.71
     - 0.475
     - 105
     - low
   * - rails_typical_*
     - tt
     - 1.80
     - apart
     - 27
     - typical
   * - rails_slow_*
     - ss
     - 1.71
     - apart
     - 105
     - high
   * - rails_fast_*
     - ff
     - 1.89
     - apart
     - -40
     - low

For the rails crossings the sending die's vddq and the receiving die's vddq are set apart:
``tx_low`` is 0.475 V on the sending die with 0.525 V on the receiving die, ``tx_high`` the
reverse, and ``equal`` gives both dies the corner's own vddq as a reference.

Running the decks
-----------------

The script writes each crossing's model header from the kit's ``sky130.lib.spice`` section for
the process, with the res and cap parameter files and the rescap file swapped for the crossing's
passives, then the temperature and the ``vdd``, ``vddq`` (and ``vddq_tx``, ``vddq_rx``)
parameters. The cells are the leaf blocks' files in ``spice/``. Every deck runs in ngspice with
one thread and seed 1, two decks at a time, with no mismatch. A run with an ngspice error or a
failed measure is void and printed as an error. The one exception is the last ck fall of
``benches/clk_rx_duty.sp``, which lands after the end of the run where the clock path is slow; it
voids only ``duty_error_ck_pct``. ``--only`` and ``--deck`` pick crossings and decks, the locked
corners can be named for comparison, and ``--judge`` reads the logs of an earlier run again.

With the same deck, ``benches/skip.sp`` at the locked fast corner printed the same figures,
line for line, through this script as through ``signoff sim``.

The decks are the block decks in ``benches/blocks/``, ``benches/skip.sp``, ``benches/slicer.sp``
at its nominal sample, ``benches/clk_rx_duty.sp`` and, for the rails crossings only,
``benches/crossed/rails.sp``. The rails deck drives the data line from ``tx_slice`` on the sending
die's vddq through the package pair into ``rx_term``, with ``vref_div`` on the receiving die's
vddq and both slicers on the pad and vref. It takes two operating points, data low and data high,
and prints ``threshold_error_mv``, vref less the mid-swing at the slicer input.

Each judged figure has one of three kinds of limit. A bare limit is the specification's row.
A limit marked target is the architecture's aim for the block: a 2% duty-cycle error for clk_rx,
30 ps of phase loss for a one-code change of the deskew line, vref within 5 mV of mid-swing with
equal rails, a driver of 50 ohm within 10% that tracks the termination within 10%, and error-free
tree captures. The budget limit of 17.5 mV with the rails apart is the 5 mV of equal rails plus
the 12.5 mV that the margin budget carries for rails at opposite ends. ``offset_mv`` here is the
nominal sample only, so it shows the systematic offset and not the 3 sigma that the row holds.

Results
-------

All figures are from schematic netlists, from the runs of ``benches/crossed.py`` made for this
page. A full run of every crossing and deck takes about 5,000 CPU seconds. Figures printed for
information only are left out here and are kept in ``build/crossed/results.csv``.

=====================  ===============  ====================  ========  =====================  ========  ======
Crossing               Deck             Figure                Value     Limit                  Margin    Result
=====================  ===============  ====================  ========  =====================  ========  ======
ss_cold                skip             slip_ui               2.001     1.95 to 2.05           0.04909   pass
ss_cold                skip             min_pulse_ns          0.9822    >= 0.4                 0.5822    pass
ss_cold                skip             skips_missed          0         = 0 (target)           0         pass
ss_cold                slicer           offset_mv             0.1172    within ±25             24.88     pass
ss_cold                clk_rx_duty      duty_error_pct        -7.773    within ±2 (target)     -5.773    FAIL
ss_cold                clk_rx_duty      duty_error_ck_pct     --        none                   --        void
ss_cold                deskew_codes     delay_step_ps         28.3      <= 30                  1.7       pass
ss_cold                deskew_codes     delay_range_ps        2519      >= 500                 2019      pass
ss_cold                deskew_codes     code_hold_margin_ps   888.3     >= 0 (target)          888.3     pass
ss_cold                deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ss_cold                deskew_carry     phase_loss_ps         75.89     <= 30 (target)         -45.89    FAIL
ss_cold                clk_rx_check     duty_error_pct        -9.017    within ±2 (target)     -7.017    FAIL
ss_cold                clk_rx_check     duty_error_small_pct  -8.207    within ±2 (target)     -6.207    FAIL
ss_cold                clk_rx_check     duty_error_large_pct  -10.27    within ±2 (target)     -8.275    FAIL
ss_cold                tree_check       wrong_bits            0         = 0 (target)           0         pass
ss_cold                tx_driver_check  rout_ohm              55.1      45 to 55 (target)      -0.1013   FAIL
ss_cold                tx_driver_check  rout_to_rterm_pct     -0.6484   within ±10 (target)    9.352     pass
ss_cold                vref_check       vref_error_mv         0.2567    within ±5 (target)     4.743     pass
ff_hot_low             skip             slip_ui               2.001     1.95 to 2.05           0.04946   pass
ff_hot_low             skip             min_pulse_ns          0.9864    >= 0.4                 0.5864    pass
ff_hot_low             skip             skips_missed          0         = 0 (target)           0         pass
ff_hot_low             slicer           offset_mv             -0.8203   within ±25             24.18     pass
ff_hot_low             clk_rx_duty      duty_error_pct        3.174     within ±2 (target)     -1.174    FAIL
ff_hot_low             clk_rx_duty      duty_error_ck_pct     --        none                   --        void
ff_hot_low             deskew_codes     delay_step_ps         11.6      <= 30                  18.4      pass
ff_hot_low             deskew_codes     delay_range_ps        1091      >= 500                 591       pass
ff_hot_low             deskew_codes     code_hold_margin_ps   2680      >= 0 (target)          2680      pass
ff_hot_low             deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ff_hot_low             deskew_carry     phase_loss_ps         36.2      <= 30 (target)         -6.2      FAIL
ff_hot_low             clk_rx_check     duty_error_pct        2.59      within ±2 (target)     -0.59     FAIL
ff_hot_low             clk_rx_check     duty_error_small_pct  3.005     within ±2 (target)     -1.005    FAIL
ff_hot_low             clk_rx_check     duty_error_large_pct  2.237     within ±2 (target)     -0.237    FAIL
ff_hot_low             tree_check       wrong_bits            0         = 0 (target)           0         pass
ff_hot_low             tx_driver_check  rout_ohm              47.41     45 to 55 (target)      2.41      pass
ff_hot_low             tx_driver_check  rout_to_rterm_pct     6.434     within ±10 (target)    3.566     pass
ff_hot_low             vref_check       vref_error_mv         4.447     within ±5 (target)     0.5532    pass
ff_passives_high       skip             slip_ui               2.001     1.95 to 2.05           0.04939   pass
ff_passives_high       skip             min_pulse_ns          0.9888    >= 0.4                 0.5888    pass
ff_passives_high       skip             skips_missed          0         = 0 (target)           0         pass
ff_passives_high       slicer           offset_mv             0.4297    within ±25             24.57     pass
ff_passives_high       clk_rx_duty      duty_error_pct        1.686     within ±2 (target)     0.3139    pass
ff_passives_high       deskew_codes     delay_step_ps         15.4      <= 30                  14.6      pass
ff_passives_high       deskew_codes     delay_range_ps        1514      >= 500                 1014      pass
ff_passives_high       deskew_codes     code_hold_margin_ps   2467      >= 0 (target)          2467      pass
ff_passives_high       deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ff_passives_high       deskew_carry     phase_loss_ps         49        <= 30 (target)         -19       FAIL
ff_passives_high       clk_rx_check     duty_error_pct        0.8155    within ±2 (target)     1.185     pass
ff_passives_high       clk_rx_check     duty_error_small_pct  1.529     within ±2 (target)     0.471     pass
ff_passives_high       clk_rx_check     duty_error_large_pct  0.1505    within ±2 (target)     1.85      pass
ff_passives_high       tree_check       wrong_bits            0         = 0 (target)           0         pass
ff_passives_high       tx_driver_check  rout_ohm              50.92     45 to 55 (target)      4.079     pass
ff_passives_high       tx_driver_check  rout_to_rterm_pct     -8.521    within ±10 (target)    1.479     pass
ff_passives_high       vref_check       vref_error_mv         -5.073    within ±5 (target)     -0.07308  FAIL
ss_passives_low        skip             slip_ui               2.001     1.95 to 2.05           0.04928   pass
ss_passives_low        skip             min_pulse_ns          0.978     >= 0.4                 0.578     pass
ss_passives_low        skip             skips_missed          0         = 0 (target)           0         pass
ss_passives_low        slicer           offset_mv             0.4297    within ±25             24.57     pass
ss_passives_low        clk_rx_duty      duty_error_pct        -0.09988  within ±2 (target)     1.9       pass
ss_passives_low        deskew_codes     delay_step_ps         15.6      <= 30                  14.4      pass
ss_passives_low        deskew_codes     delay_range_ps        1432      >= 500                 932.2     pass
ss_passives_low        deskew_codes     code_hold_margin_ps   1945      >= 0 (target)          1945      pass
ss_passives_low        deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ss_passives_low        deskew_carry     phase_loss_ps         37.98     <= 30 (target)         -7.98     FAIL
ss_passives_low        clk_rx_check     duty_error_pct        -0.647    within ±2 (target)     1.353     pass
ss_passives_low        clk_rx_check     duty_error_small_pct  -0.626    within ±2 (target)     1.374     pass
ss_passives_low        clk_rx_check     duty_error_large_pct  -0.833    within ±2 (target)     1.167     pass
ss_passives_low        tree_check       wrong_bits            0         = 0 (target)           0         pass
ss_passives_low        tx_driver_check  rout_ohm              49        45 to 55 (target)      3.997     pass
ss_passives_low        tx_driver_check  rout_to_rterm_pct     10.4      within ±10 (target)    -0.3984   FAIL
ss_passives_low        vref_check       vref_error_mv         6.59      within ±5 (target)     -1.59     FAIL
rails_typical_equal    rails            threshold_error_mv    0.5195    within ±5 (target)     4.48      pass
rails_typical_tx_low   rails            threshold_error_mv    12.63     within ±17.5 (budget)  4.871     pass
rails_typical_tx_high  rails            threshold_error_mv    -11.51    within ±17.5 (budget)  5.988     pass
rails_slow_equal       rails            threshold_error_mv    2.861     within ±5 (target)     2.139     pass
rails_slow_tx_low      rails            threshold_error_mv    15.36     within ±17.5 (budget)  2.139     pass
rails_slow_tx_high     rails            threshold_error_mv    -8.092    within ±17.5 (budget)  9.408     pass
rails_fast_equal       rails            threshold_error_mv    -2.99     within ±5 (target)     2.01      pass
rails_fast_tx_low      rails            threshold_error_mv    9.356     within ±17.5 (budget)  8.144     pass
rails_fast_tx_high     rails            threshold_error_mv    -15.49    within ±17.5 (budget)  2.01      pass
=====================  ===============  ====================  ========  =====================  ========  ======

Threshold with the rails apart
------------------------------

The threshold moves by the difference of the two rails divided by four, as the plan expects. The
shift from the equal-rails case is 12.1 mV and -12.0 mV at typical, 12.5 mV and -11.0 mV at slow,
and 12.4 mV and -12.5 mV at fast. With the error of equal rails added, the worst case is
-15.5 mV at fast with the sending die at 0.525 V, inside the 17.5 mV that the budget holds.

Failures
--------

**clk_rx duty cycle (ss_cold, ff_hot_low).** At ss_cold ``clk_rx_check`` gives -9.0% (-8.2% and
-10.3% at the small and large swing) and ``clk_rx_duty`` -7.8% at the clk_rx output, against 2%.
At ff_hot_low the figures are +2.6% (+3.0%, +2.2%) and +3.2%. The locked slow and fast corners
give -1.0% and +0.9% through this script. At the cold end the tail current of the input pair
falls to about half of its typical value. The failure also shows at tt at -40 C (-2.8%), so it is
set by temperature and supply rather than by the passives. The runs and the cause are in
``doc/notes/clk_rx-crossed-corners.md``.

**Deskew line phase loss (every crossing).** ``deskew_carry`` loses 76 ps of a clock phase at
ss_cold, 36 ps at ff_hot_low, 49 ps at ff_passives_high and 38 ps at ss_passives_low, against
30 ps. The same target is already missed at the locked slow corner, where
``doc/notes/deskew_line-carry.md`` records a loss of 58 ps, and it is listed in
``signoff/pending`` as ``deskew_carry``. ss_cold is the worst case found so far.

**vref against mid-swing (ff_passives_high, ss_passives_low).** ``vref_check`` gives -5.07 mV at
ff_passives_high and +6.59 mV at ss_passives_low, against 5 mV. The driver is 8.5% below and
10.4% above the termination there, the latter also missing the 10% tracking target by 0.4%. The
driver's NMOS and its poly move apart when process and passives cross.
``doc/notes/vref_div-crossed-passives.md`` gives the cause and the options.

**Driver impedance against 50 ohm (ss_cold).** ``tx_driver_check`` gives 55.1 ohm, 0.1 ohm over
the 55 ohm target. The driver is built to track the termination rather than a fixed 50 ohm, and
through this script the locked slow and fast corners give 61.1 ohm and 39.6 ohm, so the 50 ohm
target holds at typical only. Against the termination (55.5 ohm) it is within 0.7%.

No specification row failed at a crossing. ``delay_step_ps`` at ss_cold (28.3 ps) has the least
margin, 1.7 ps.

First-stage capture
-------------------

No short deck prints the capture margins of the tree. Taken as in ``doc/timing.rst`` from the
crossing's own ``slicer_check``, ``tree_check`` and ``skip`` runs, the first stage keeps at least
0.455 ns of setup and 0.274 ns of hold at every crossing (ss_cold 0.455 and 0.305,
ff_hot_low 0.524 and 0.326, ff_passives_high 0.502 and 0.390, ss_passives_low 0.513 and 0.274).
This arithmetic takes the falling edge of ck at half a period. At ss_cold the clk_rx duty-cycle
error would move that edge about 80 ps earlier and take the hold margin to about 0.23 ns, which
still exceeds 150 ps. The receiver run of the blocks bench, which measures these margins on the
slice, was not run at the crossings.

Not run
-------

- ``benches/channel.sp`` is a passive model of the package that uses no kit device, so no
  crossing moves it.
- The blocks and lane benches, with the model and the PRBS lane, were not run at the crossings.
  The blocks bench alone takes about 670 CPU seconds a corner at typical.
- The slicer offset was taken at the nominal sample only. The 10 mismatch samples that the
  slicer row uses were not run at the crossings.
- The block decks were not run at the rails crossings, because every block other than the driver,
  the termination and vref_div sits on one die's rails. The rails deck was not run at the
  four other crossings, which have equal rails, because ``vref_check`` covers them.
- ``benches/skip.sp`` places its skp toggles on the synchroniser's sampling point at the locked
  corners. At the crossings the toggles fall at the same phases, so the sampling point is not
  straddled there.

Clock path drift
----------------

Data reaches the slicers straight from the pad, while the clock passes clk_rx, the deskew line
and clk_buf, about 2.1 ns at typical. The blocks bench measures that path's drift about each
locked corner from the clock pad's crossing, at codes 0 and 127, and the model interpolates by
code. The figures below are from the parameter files of ``make params`` (schematic), each named in
its first line.

.. list-table::
   :header-rows: 1

   * - Corner
     - ps per C, code 0
     - ps per C, code 127
     - ps per 10 mV of vdd, code 0
     - ps per 10 mV of vdd, code 127
   * - typical
     - 0.33
     - -0.31
     - -17.8
     - -33.8
   * - slow
     - 0.09
     - -1.64
     - -22.5
     - -47.9
   * - fast
     - 0.46
     - 0.23
     - -13.4
     - -22.4

The supply term dominates. Trained at -40 C and 1.89 V and carried without retraining towards
105 C and 1.71 V (both moving together over 40 us), the model with the logic (logic bench case
drift_across_range) first makes errors at 38.3 C and 1.793 V with the typical parameters, at
58.3 C and 1.768 V with the fast ones, and at 48.6 C and 1.780 V with the slow ones, after 237 to
277 ps of clock path drift. A trained lane therefore holds for a supply change of about 95 mV
together with about 80 C, and must be retrained by register beyond that. Deskew
and alignment take about 2,400 word clocks (19 us). Continuous tracking is the first addition
beyond the specification and is listed in signoff/pending.
