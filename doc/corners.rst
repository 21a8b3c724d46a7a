Crossed corners
===============

The locked corners pair slow transistors with the hot end and fast transistors with the cold
end, and move the passives with the transistors. The datasheet range (1.8 V and 0.5 V, each
within 5%, from -40 to 105 C) also allows the crossings below, and each block's short decks are
run once at each of them. These runs are not part of CI.

ss_cold and ff_hot_low differ from the locked slow and fast corners in temperature and supplies
only, so they run through ``signoff sim`` with ``--at``, on signoff's own model header (see Die
crossings below). ``--at`` sets the temperature, vdd and parameters such as vddq, but not the res
and cap corners, and one run has one vddq for both dies. The passive crossings, whose res and cap
corners lie opposite to the process, and the rails crossings therefore run through
``make crossed``, which runs ``python3 benches/crossed.py``. The script prints one table and
leaves every deck, header and log in ``build/crossed/<crossing>/<deck>/``.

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

Die crossings
-------------

ss_cold is the locked slow corner at -40 C, and ff_hot_low the locked fast corner at 105 C with
vdd and vddq at their low ends. The short benches run at both through ``signoff sim``, each
crossing into its own folder:

.. code-block:: sh

   signoff sim signoff/robslip.toml slicer skip clk_rx_duty code_latch clk_rx_idle \
       --corner slow --at temp=-40 --samples 0 -j 2 --out build/crossed/signoff/ss_cold
   signoff sim signoff/robslip.toml slicer skip code_latch \
       --corner fast --at temp=105 --at vdd=1.71 --samples 0 -j 2 --out build/crossed/signoff/ff_hot_low
   signoff sim signoff/robslip.toml clk_rx_duty clk_rx_idle \
       --corner fast --at temp=105 --at vdd=1.71 --at vddq=0.475 --samples 0 -j 2 \
       --out build/crossed/signoff/ff_hot_low_vddq

``--at`` may be given once for each setting. signoff refuses a run that sets vddq for a deck
that never uses it (``SIGNOFF ERROR: the deck of bench skip never uses {vddq}, which this row or
its corners set``), so ff_hot_low runs in two commands, and the slicer, skip and code_latch decks,
which take no vddq, keep the fast corner's 0.525 V. The mismatch rows run with ``--samples 10``
in place of ``--samples 0``, one bench at a time.

The figures below are from these commands on the working tree of commit c0fedb1, whose decks and
cells are those of that commit, with div2 and skip_sel extracted and every other block
schematic. The skip and code_latch rows are from the same commands on commit 668c1c7, after the
resize of div2 (``doc/notes/div2-cold-crossing-skew.md``) and of code_latch
(``doc/notes/code_latch-cold-spread.md``), with ``skip code_latch -j 2`` in place of the bench
list. Each row is judged by signoff against the project's limits. ``ck2_skew_ps`` is the drawn
block's own row of ``signoff/clock.toml``, which this configuration does not judge.

=====================  ============  ===================  ================  ===============  ======
Crossing               Bench         Figure               Value             Limit            Result
=====================  ============  ===================  ================  ===============  ======
ss_cold                skip          slip_ui              1.9992 to 2.0009  1.95 to 2.05     pass
ss_cold                skip          min_pulse_ns         0.986             >= 0.4           pass
ss_cold                skip          ck2_skew_ps          6.15              <= 10 (clock)    pass
ss_cold                slicer        offset_mv, nominal   0.117
ss_cold                clk_rx_duty   duty_error_pct       2.111             within +-2       FAIL
ss_cold                clk_rx_duty   duty_error_ck_pct    -1.698
ss_cold                code_latch    spread_ps            0.82              <= 10            pass
ss_cold                clk_rx_idle   idle_edges           0                 = 0              pass
ss_cold                clk_rx_idle   start_periods        10.0              <= 6             FAIL
ff_hot_low             skip          slip_ui              1.9993 to 2.0008  1.95 to 2.05     pass
ff_hot_low             skip          min_pulse_ns         0.994             >= 0.4           pass
ff_hot_low             skip          ck2_skew_ps          3.35              <= 10 (clock)    pass
ff_hot_low             slicer        offset_mv, nominal   -0.820
ff_hot_low             clk_rx_duty   duty_error_pct       0.605             within +-2       pass
ff_hot_low             clk_rx_duty   duty_error_ck_pct    -0.315
ff_hot_low             code_latch    spread_ps            1.33              <= 10            pass
ff_hot_low             clk_rx_idle   idle_edges           0                 = 0              pass
ff_hot_low             clk_rx_idle   start_periods        1.70              <= 6             pass
=====================  ============  ===================  ================  ===============  ======

The mismatch rows ran with ``--samples 10`` in a clean clone of commit c0fedb1, with the CI
run's ``build/gds`` (``--out build/crossed/signoff/<crossing>_slicer_samples`` and
``<crossing>_duty_samples`` there), and give the mean and 3 sigma below.

=====================  ============  ===================  ================  ===============  ======
Crossing               Bench         Figure               Mean +- 3 sigma   Limit            Result
=====================  ============  ===================  ================  ===============  ======
ss_cold                slicer        offset_mv            -16.75 to 17.71   within +-25      pass
ss_cold                clk_rx_duty   duty_error_pct       -0.22 to 4.30     within +-2       FAIL
ff_hot_low             slicer        offset_mv            -16.83 to 20.78   within +-25      pass
ff_hot_low             clk_rx_duty   duty_error_pct       -0.51 to 1.59     within +-2       pass
=====================  ============  ===================  ================  ===============  ======

At ss_cold the ten samples of ``duty_error_pct`` lie from 0.95% to 2.90%, and five of them exceed
2%. The nominal runs of these commands repeat the figures of the table above.

The block decks of ``benches/blocks/`` are not benches of the signoff configuration, so they no
longer run at these two crossings. The blocks bench runs them inside its own measurement, and
``signoff sim signoff/robslip.toml blocks --corner slow --at temp=-40`` would serve them, but it
was not run at the crossings.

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

The ss_cold and ff_hot_low rows come from this script's own header, from runs made before those
two crossings moved to ``signoff sim``, and the script no longer runs them. All figures are from
schematic netlists, from the runs of ``benches/crossed.py`` made for this page, except the
``skip`` rows, which are from runs with div2 and skip_sel extracted: those of ss_cold and
ff_hot_low on commit 6975992, and those of ff_passives_high and ss_passives_low on commit 668c1c7
(``--only ff_passives_high ss_passives_low --deck skip div2_check``, after ``make crossed``'s
extraction), with the resized div2. The ``tx_driver_check``, ``vref_check`` and ``rails`` rows are from later runs of those decks
alone (``--deck tx_driver_check vref_check`` and ``--deck rails``), made with the six-leg rx_term
described in ``doc/notes/vref_div-crossed-passives.md``. The ``clk_rx_duty`` and
``clk_rx_check`` rows are from a run of those two decks at the four crossings on commit 22cb515,
with the coupled clk_rx and the six-leg rx_term. The other decks use neither block. A full
run of every crossing and deck takes about 5,000 CPU seconds. Figures printed for information only
are left out here and are kept in ``build/crossed/results.csv``.

=====================  ===============  ====================  ========  =====================  ========  ======
Crossing               Deck             Figure                Value     Limit                  Margin    Result
=====================  ===============  ====================  ========  =====================  ========  ======
ss_cold                skip             slip_ui               2.001     1.95 to 2.05           0.04925   pass
ss_cold                skip             min_pulse_ns          0.983     >= 0.4                 0.583     pass
ss_cold                skip             ck2_skew_ps           14.15     <= 10 (target)         -4.155    FAIL
ss_cold                skip             skips_missed          0         = 0 (target)           0         pass
ss_cold                slicer           offset_mv             0.1172    within ±25             24.88     pass
ss_cold                clk_rx_duty      duty_error_pct        1.797     within ±2 (target)     0.2029    pass
ss_cold                deskew_codes     delay_step_ps         28.3      <= 30                  1.7       pass
ss_cold                deskew_codes     delay_range_ps        2519      >= 500                 2019      pass
ss_cold                deskew_codes     code_hold_margin_ps   888.3     >= 0 (target)          888.3     pass
ss_cold                deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ss_cold                deskew_carry     phase_loss_ps         75.89     <= 30 (target)         -45.89    FAIL
ss_cold                clk_rx_check     duty_error_pct        1.345     within ±2 (target)     0.655     pass
ss_cold                clk_rx_check     duty_error_small_pct  2.195     within ±2 (target)     -0.1945   FAIL
ss_cold                clk_rx_check     duty_error_large_pct  0.681     within ±2 (target)     1.319     pass
ss_cold                tree_check       wrong_bits            0         = 0 (target)           0         pass
ss_cold                tx_driver_check  rout_ohm              55.1      45 to 55 (target)      -0.099    FAIL
ss_cold                tx_driver_check  rout_to_rterm_pct     1.533     within ±10 (target)    8.467     pass
ss_cold                vref_check       vref_error_mv         1.546     within ±5 (target)     3.454     pass
ff_hot_low             skip             slip_ui               2.001     1.95 to 2.05           0.04934   pass
ff_hot_low             skip             min_pulse_ns          0.9941    >= 0.4                 0.5941    pass
ff_hot_low             skip             ck2_skew_ps           5.853     <= 10 (target)         4.147     pass
ff_hot_low             skip             skips_missed          0         = 0 (target)           0         pass
ff_hot_low             slicer           offset_mv             -0.8203   within ±25             24.18     pass
ff_hot_low             clk_rx_duty      duty_error_pct        -0.416    within ±2 (target)     1.584     pass
ff_hot_low             deskew_codes     delay_step_ps         11.6      <= 30                  18.4      pass
ff_hot_low             deskew_codes     delay_range_ps        1091      >= 500                 591       pass
ff_hot_low             deskew_codes     code_hold_margin_ps   2680      >= 0 (target)          2680      pass
ff_hot_low             deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ff_hot_low             deskew_carry     phase_loss_ps         36.2      <= 30 (target)         -6.2      FAIL
ff_hot_low             clk_rx_check     duty_error_pct        -0.121    within ±2 (target)     1.879     pass
ff_hot_low             clk_rx_check     duty_error_small_pct  0.043     within ±2 (target)     1.957     pass
ff_hot_low             clk_rx_check     duty_error_large_pct  -0.223    within ±2 (target)     1.777     pass
ff_hot_low             tree_check       wrong_bits            0         = 0 (target)           0         pass
ff_hot_low             tx_driver_check  rout_ohm              47.42     45 to 55 (target)      2.415     pass
ff_hot_low             tx_driver_check  rout_to_rterm_pct     0.77      within ±10 (target)    9.23      pass
ff_hot_low             vref_check       vref_error_mv         1.202     within ±5 (target)     3.798     pass
ff_passives_high       skip             slip_ui               2.001     1.95 to 2.05           0.04944   pass
ff_passives_high       skip             min_pulse_ns          0.9907    >= 0.4                 0.5907    pass
ff_passives_high       skip             ck2_skew_ps           3.058     <= 10 (target)         6.942     pass
ff_passives_high       skip             skips_missed          0         = 0 (target)           0         pass
ff_passives_high       slicer           offset_mv             0.4297    within ±25             24.57     pass
ff_passives_high       clk_rx_duty      duty_error_pct        -0.07575  within ±2 (target)     1.924     pass
ff_passives_high       deskew_codes     delay_step_ps         15.4      <= 30                  14.6      pass
ff_passives_high       deskew_codes     delay_range_ps        1514      >= 500                 1014      pass
ff_passives_high       deskew_codes     code_hold_margin_ps   2467      >= 0 (target)          2467      pass
ff_passives_high       deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ff_passives_high       deskew_carry     phase_loss_ps         49        <= 30 (target)         -19       FAIL
ff_passives_high       clk_rx_check     duty_error_pct        -0.9415   within ±2 (target)     1.058     pass
ff_passives_high       clk_rx_check     duty_error_small_pct  -0.406    within ±2 (target)     1.594     pass
ff_passives_high       clk_rx_check     duty_error_large_pct  -1.33     within ±2 (target)     0.6705    pass
ff_passives_high       tree_check       wrong_bits            0         = 0 (target)           0         pass
ff_passives_high       tx_driver_check  rout_ohm              50.92     45 to 55 (target)      4.079     pass
ff_passives_high       tx_driver_check  rout_to_rterm_pct     -2.686    within ±10 (target)    7.314     pass
ff_passives_high       vref_check       vref_error_mv         -1.018    within ±5 (target)     3.982     pass
ss_passives_low        skip             slip_ui               2.001     1.95 to 2.05           0.04886   pass
ss_passives_low        skip             min_pulse_ns          0.9921    >= 0.4                 0.5921    pass
ss_passives_low        skip             ck2_skew_ps           4.859     <= 10 (target)         5.141     pass
ss_passives_low        skip             skips_missed          0         = 0 (target)           0         pass
ss_passives_low        slicer           offset_mv             0.4297    within ±25             24.57     pass
ss_passives_low        clk_rx_duty      duty_error_pct        -0.1144   within ±2 (target)     1.886     pass
ss_passives_low        deskew_codes     delay_step_ps         15.6      <= 30                  14.4      pass
ss_passives_low        deskew_codes     delay_range_ps        1432      >= 500                 932.2     pass
ss_passives_low        deskew_codes     code_hold_margin_ps   1945      >= 0 (target)          1945      pass
ss_passives_low        deskew_codes     nonmonotonic_codes    0         = 0 (target)           0         pass
ss_passives_low        deskew_carry     phase_loss_ps         37.98     <= 30 (target)         -7.98     FAIL
ss_passives_low        clk_rx_check     duty_error_pct        -0.053    within ±2 (target)     1.947     pass
ss_passives_low        clk_rx_check     duty_error_small_pct  0.201     within ±2 (target)     1.799     pass
ss_passives_low        clk_rx_check     duty_error_large_pct  -0.274    within ±2 (target)     1.726     pass
ss_passives_low        tree_check       wrong_bits            0         = 0 (target)           0         pass
ss_passives_low        tx_driver_check  rout_ohm              49.02     45 to 55 (target)      4.017     pass
ss_passives_low        tx_driver_check  rout_to_rterm_pct     -0.4782   within ±10 (target)    9.522     pass
ss_passives_low        vref_check       vref_error_mv         0.4378    within ±5 (target)     4.562     pass
rails_typical_equal    rails            threshold_error_mv    0.1935    within ±5 (target)     4.806     pass
rails_typical_tx_low   rails            threshold_error_mv    12.34     within ±17.5 (budget)  5.165     pass
rails_typical_tx_high  rails            threshold_error_mv    -11.87    within ±17.5 (budget)  5.628     pass
rails_slow_equal       rails            threshold_error_mv    0.5364    within ±5 (target)     4.464     pass
rails_slow_tx_low      rails            threshold_error_mv    13.04     within ±17.5 (budget)  4.464     pass
rails_slow_tx_high     rails            threshold_error_mv    -10.7     within ±17.5 (budget)  6.797     pass
rails_fast_equal       rails            threshold_error_mv    -1.361    within ±5 (target)     3.639     pass
rails_fast_tx_low      rails            threshold_error_mv    10.85     within ±17.5 (budget)  6.648     pass
rails_fast_tx_high     rails            threshold_error_mv    -13.86    within ±17.5 (budget)  3.639     pass
=====================  ===============  ====================  ========  =====================  ========  ======

Threshold with the rails apart
------------------------------

The threshold moves by the difference of the two rails divided by four, as vref = vddq/4 implies. The
shift from the equal-rails case is 12.1 mV and -12.1 mV at typical, 12.5 mV and -11.2 mV at slow,
and 12.2 mV and -12.5 mV at fast. With the error of equal rails added, the worst case is
-13.9 mV at fast with the sending die at 0.525 V, inside the 17.5 mV that the budget holds.

Failures
--------

**clk_rx duty cycle (ss_cold, ff_hot_low), mended.** The first cut of clk_rx gave -9.0% at
ss_cold and +2.6% at ff_hot_low in ``clk_rx_check``, against 2%, because its tail current fell to
about half at the cold end (``doc/notes/clk_rx-crossed-corners.md``). The redesign for mismatch
couples the pair into self-biased inverters, so the duty cycle no longer follows the tail current.
It gives 1.8% at ss_cold in ``clk_rx_duty`` and is within 1.4% at every other crossing and swing,
except the pad swing 20% below nominal at ss_cold, 2.2%. That case is a swing margin on top of a
crossing, and at the same crossing the clock reaches ck at -1.4% (a run on commit 3ab5bb6, with
div2 and skip_sel extracted).

**Deskew line phase loss (every crossing).** ``deskew_carry`` loses 76 ps of a clock phase at
ss_cold, 36 ps at ff_hot_low, 49 ps at ff_passives_high and 38 ps at ss_passives_low, against
30 ps. The same target is already missed at the locked slow corner, where
``doc/notes/deskew_line-carry.md`` records a loss of 58 ps, and it is listed in
``signoff/pending`` as ``deskew_carry``. ss_cold is the worst case found so far.

**vref against mid-swing (ff_passives_high, ss_passives_low), mended.** With a termination of
res_high_po alone, ``vref_check`` gave -5.07 mV at ff_passives_high and +6.59 mV at
ss_passives_low, against 5 mV, and the driver was 10.4% above the termination at
ss_passives_low. The driver's NMOS and its poly move apart when process and passives cross. Each
rx_term leg now carries an always-on NMOS under its poly, as the driver legs do, and vref stays
within 1.6 mV of mid-swing and the driver within 3.6% of the termination at every crossing and
locked corner. ``doc/notes/vref_div-crossed-passives.md`` gives the cause, the fix and the figures
before and after.

**Crossing skew of ck2 and ck2b (ss_cold), mended.** With div2 and skip_sel drawn and
extracted, the skip deck gave a largest crossing skew of 14.2 ps at ss_cold against the 10 ps that
the drawn block's own row holds at the locked corners, and div2 alone gave 17.0 ps in
``div2_check``. The slave node that falls led the one that rises by 52 ps there, and the output
inverters' low trip point no longer made up for it. div2's slave tg now has a pmos twice as wide
as its nmos, the master tg's pmos keeps ck's gate load equal to ckb's, and the output inverters
are 5.04/3.8 um (``doc/notes/div2-cold-crossing-skew.md``). The skew is 6.15 ps at ss_cold,
3.35 ps at ff_hot_low, 3.06 ps at ff_passives_high and 4.86 ps at ss_passives_low, and 2.42, 4.86
and 3.06 ps at typical, slow and fast (``signoff run signoff/clock.toml``, commit 668c1c7).

**Enable handover of skip_sel (ss_cold), mended.** Before its last resize the drawn skip_sel
slipped 6 UI at ss_cold, first for every rising skp and, once the synchroniser had its own clock
phases, for every falling one, because the far enable flop's master loop did not settle before it
closed (``doc/notes/skip_sel-drawn-enable-handover.md``). With the enable flops' master gates and
loop inverters resized, every toggle slips 2 UI at every crossing.

**Driver impedance against 50 ohm (ss_cold).** ``tx_driver_check`` gives 55.1 ohm, 0.1 ohm over
the 55 ohm target. The driver is built to track the termination rather than a fixed 50 ohm, and
through this script the locked slow and fast corners give 61.1 ohm and 39.6 ohm, so the 50 ohm
target holds at typical only. Against the termination (54.3 ohm) it is 1.5% high.

The drawn clock block's rows were run at the four crossings on its extracted netlists (commit
6975992, ``--deck skip div2_check``), and again with the resized div2 (commit 668c1c7) through
``signoff sim`` at ss_cold and ff_hot_low and through this script at the two passive crossings.
Every skip slips 2 UI with a shortest ck2s phase of at least 0.986 ns. With the resized div2,
``div2_check`` gives a q and qb skew of 1.7 ps at ff_passives_high and 1.3 ps at ss_passives_low,
and div2 divides at 2.5 and 1.5 GHz there. At ss_cold the same deck, run by hand on signoff's
model header for the crossing and the extracted cells of commit a2d960b, gives 10.8 ps (17.0 ps
before the resize) and divides at 1.5 GHz (1 GHz before). Its clock buffer carries 35 and 40 fF
against the skip deck's 52 and 57 fF, so ckb leads ck by 13.5 ps there against 20 ps in the skip
deck, and the rising slave node comes later. The row is judged on the skip deck, whose ck and ckb
carry the slicers, the retiming latch and their wire besides div2.

**clk_rx duty cycle and start-up (ss_cold, through signoff), open.** Through
``signoff sim`` at ss_cold, three project rows fail. ``clk_rx_duty`` gives 2.11% against 2%,
where the earlier run of this script's own header on commit 22cb515 gave 1.80%
(``doc/notes/clk_rx-cold-duty.md``). ``clk_rx_idle`` gives a start of 10.0 periods against 6.
ck_out first rises 6.9 periods after the first clock edge at the pad and runs whole periods only
from its third rise (``doc/notes/clk_rx-cold-start.md``). Over 10 mismatch samples the
duty-cycle error reaches 4.30% (mean and 3 sigma) against the 2% of ``clk_rx_duty_mismatch``.
ff_hot_low meets every row.

**code_latch spread (ss_cold, through signoff), mended.** ``code_latch`` spread the code bits by
11.29 ps against 10 ps at ss_cold, because dly fell 13 ps later than it rose there. With its
complement inverters at 0.84/1.68 um and its output pfets at 1.35 um it gives 0.82 ps at ss_cold
and 1.33 ps at ff_hot_low (commit 668c1c7), and 0.95, 6.87 and 6.50 ps at typical, slow and fast
(commit 1667d40, ``doc/notes/code_latch-cold-spread.md``).

No row of the locked specification failed at a crossing. ``delay_step_ps`` at ss_cold (28.3 ps)
has the least margin, 1.7 ps.

First-stage capture
-------------------

No short deck prints the capture margins of the tree. Taken as in ``doc/timing.rst`` from the
crossing's own ``slicer_check``, ``tree_check`` and ``skip`` runs, the first stage keeps at least
0.455 ns of setup and 0.274 ns of hold at every crossing (ss_cold 0.455 and 0.305,
ff_hot_low 0.524 and 0.326, ff_passives_high 0.502 and 0.390, ss_passives_low 0.513 and 0.274).
This arithmetic takes the falling edge of ck at half a period. The largest duty-cycle error at ck
over the crossings, -1.8% at ss_passives_low in ``clk_rx_duty`` (commit 3ab5bb6), moves that edge
18 ps earlier, which leaves about 0.256 ns of hold there. These margins come from the schematic
runs made before div2 and skip_sel were drawn, and were not worked out again on the extracted block,
whose ck2s comes 18 to 25 ps earlier than the schematic's at the locked corners, so their hold is
the smaller. The receiver run of the blocks bench, which measures these margins on the
slice, was not run at the crossings.

Not run
-------

- ``benches/channel.sp`` is a passive model of the package that uses no kit device, so no
  crossing moves it.
- The blocks and lane benches, with the model and the PRBS lane, were not run at the crossings.
  The blocks bench alone takes about 670 CPU seconds a corner at typical.
- The slicer offset was taken at the nominal sample only at the passive and rails crossings. The
  10 mismatch samples that the slicer row uses ran at the die crossings only.
- The block decks were not run at the rails crossings, because every block other than the driver,
  the termination and vref_div sits on one die's rails. The rails deck was not run at the
  four other crossings, which have equal rails, because ``vref_check`` covers them.
- ``benches/skip.sp`` places its skp toggles on the synchroniser's sampling point at the locked
  corners. At the crossings the toggles fall at the same phases, so the sampling point is not
  straddled there.

Clock path drift
----------------

Data reaches the slicers straight from the pad, while the clock passes clk_rx, the deskew line
and clk_buf, about 1.7 ns at typical and code 0. The delay from the clock pad to ck is measured
at each process corner over the datasheet's range by ``make drift``: codes 0, 32, 64, 96 and 127
in one deck, at -40, -7, 27, 66 and 105 C and at 1.71, 1.80 and 1.89 V, both dies at the point's
temperature and supply, with the corner's own process, res and cap. The table holds the mean of
the rising and falling delays. The model interpolates it (``model/README.md``, Drift table) and
takes the drift since training from it. The tables in ``tests/cases/drift_<corner>.txt`` come from ``make drift`` on commit f32bd96, the
merged design with clk_rx's low-threshold self-biased inverters and the double-tail slicer
(schematic, div2 and skip_sel extracted), and each names its command in its first line. The
out-of-memory killer stopped the runs at -40 C and 1.71 and 1.80 V at every corner while three
blocks benches ran beside them, so those six points were run again alone and the tables were
written from the run folders (commit 52c3a76). A corner took about 2,100 CPU s, 15 clock-path
runs of about 140 CPU s.

The change of delay from 105 C to -40 C at each supply, in ps:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Delay at 105 C and 1.80 V
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - typical, 0
     - 1745.7
     - -85.3
     - -121.8
     - -159.2
   * - typical, 32
     - 2051.2
     - -30.6
     - -84.3
     - -130.0
   * - typical, 64
     - 2417.9
     - +5.4
     - -60.0
     - -114.8
   * - typical, 96
     - 2811.3
     - +30.1
     - -50.0
     - -112.9
   * - typical, 127
     - 3201.6
     - +47.9
     - -44.0
     - -115.6
   * - slow, 0
     - 3029.7
     - -60.0
     - -117.6
     - -161.5
   * - slow, 32
     - 3431.2
     - +36.2
     - -46.8
     - -108.5
   * - slow, 64
     - 3958.6
     - +112.3
     - +3.8
     - -72.2
   * - slow, 96
     - 4531.9
     - +157.2
     - +27.4
     - -63.4
   * - slow, 127
     - 5094.5
     - +193.0
     - +44.8
     - -63.9
   * - fast, 0
     - 1519.5
     - -99.4
     - -121.6
     - -158.8
   * - fast, 32
     - 1739.3
     - -72.2
     - -103.2
     - -143.9
   * - fast, 64
     - 1990.8
     - -53.3
     - -94.3
     - -138.4
   * - fast, 96
     - 2256.3
     - -41.3
     - -89.1
     - -138.6
   * - fast, 127
     - 2521.5
     - -32.5
     - -88.2
     - -141.9

The supply term dominates. From 1.89 V to 1.71 V the delay grows by 166 to 909 ps, most at
slow, code 127 and -40 C. Between neighbouring grid points the temperature coefficient lies
within -0.52 to +1.36 ps/C at typical, -1.53 to +1.33 ps/C at slow and -0.02 to +1.56 ps/C at
fast, the most negative at 1.71 V between -40 and -7 C at code 127 and the most positive at
1.89 V between 66 and 105 C at code 0. The supply coefficient lies within -3.94 to -1.01 ps/mV
at typical, -5.65 to -1.35 ps/mV at slow and -2.65 to -0.75 ps/mV at fast, the largest at -40 C
between 1.71 and 1.80 V at code 127. The delay at 1.80 V lies 5.9 to 54.4 ps under the straight
line between 1.71 and 1.89 V. The tables of the clock receiver before its cold change (commit
bb2fc20) moved far more with temperature at 1.71 V: at slow and code 127 the delay grew by
364 ps from 105 C to -40 C, against 193 ps now, and the slope at code 0 changed sign inside the
range (-2.0 ps/C from -40 to -7 C, +0.1 ps/C from 66 to 105 C), where the low-threshold
inverters keep it between +0.23 and +0.60 ps/C.

The interpolation follows that curvature: a cubic spline over the five temperatures, through
the three supplies a hyperbola (a + b / (V - p), the form of a gate delay), straight between
codes. Leaving one inner temperature out of each column, a cubic through the other four found it
within 2.96 ps at typical and 7.17 ps at slow, and straight lines between the neighbours within
9.65 and 18.07 ps, over twice the grid's spacing. A quadratic through the three supplies was
tried first. Fresh runs of the drift bench off the grid (``signoff sim signoff/robslip.toml
drift --corner C --at temp=T --at vdd=V -j 1``, working tree of bb2fc20, whose model had the
quadratic) against the table's interpolation gave, as the largest of the five codes in ps, with
the hyperbola's column from the same runs' delays held to the model of commit 0c2defb:

.. list-table::
   :header-rows: 1

   * - Corner, point
     - Spline and hyperbola
     - Spline and quadratic
     - Bilinear
   * - typical, 46 C and 1.755 V
     - 1.48
     - 1.60
     - 10.74
   * - slow, 46 C and 1.755 V
     - 0.94
     - 2.83
     - 15.40
   * - fast, 46 C and 1.755 V
     - 6.70 (listed)
     - 6.90
     - 10.43
   * - slow, -40 C and 1.755 V
     - 0.56
     - 4.91
     - 23.23
   * - slow, 105 C and 1.755 V
     - 0.52
     - 2.05
     - 10.84
   * - slow, 27 C and 1.845 V
     - 1.93
     -
     - 9.73
   * - fast, 46 C and 1.80 V
     - 1.39
     - 1.39
     - 1.93
   * - fast, 27 C and 1.755 V
     - 7.47
     -
     - 9.88

The runs at the grid's temperatures chose the hyperbola, and the rows at 46 C and 1.755 V are the
blocks bench's own check (row drift_interpolation, at most 3 ps). With the clock receiver of
bb2fc20 the measured delay at fast and 1.755 V lay 3.5 to 7.5 ps under the interpolation at 27 C
and at 46 C, a bend between 1.71 and 1.80 V that three supplies cannot place. The low-threshold
inverters took that bend out: the blocks runs that wrote the merged design's parameter files
(make params on commit f32bd96), held against the tables above, give 0.0 ps at every corner's
own point and at most 1.2, 2.0 and 2.2 ps at 46 C and 1.755 V at typical, slow and fast, and
2.5 ps at the ss, 1.71 V, -40 C crossing. The figures are the mean of four rising and four
falling edges, which scatter by about 2 ps from edge to edge with ngspice's 20 ps output step,
so a table entry carries about 1 ps of its own.

In CI the blocks bench runs the table's deck at the corner's own point and at 46 C and 1.755 V in
place of its three earlier slope runs, two runs of about 140 CPU s a corner. A drift bench run
at typical's own point took 160 CPU s with signoff's set-up and gave 0.00 ps against the table
(``signoff sim signoff/robslip.toml drift --corner typical -j 1`` on commit 0c2defb).

A trained lane does not track, so it holds only while the drift stays inside its timing margin.
The logic bench's case drift_across_range trains both dies at one corner of the range and ramps
both to the opposite corner over 40 us with no retraining (``robslip_link --case
drift_across_range`` on the committed parameter files of commit 52c3a76, run by ``signoff sim
signoff/robslip.toml logic``, model with the logic).
Errors begin on both lanes at the same point, with the clock path's drift since training:

.. list-table::
   :header-rows: 1

   * - Corner
     - Trained at -40 C and 1.89 V, ramped to 105 C and 1.71 V
     - Trained at 105 C and 1.71 V, ramped to -40 C and 1.89 V
   * - typical
     - 53.0 C and 1.775 V, +251 ps
     - 28.2 C and 1.805 V, -221 ps
   * - slow
     - 30.7 C and 1.802 V, +239 ps
     - 35.7 C and 1.796 V, -230 ps
   * - fast
     - 54.9 C and 1.772 V, +239 ps
     - 24.9 C and 1.809 V, -225 ps

The clock path has then moved by about half a UI, where the noiseless model's sampler leaves the
eye. A trained lane therefore holds for a supply change of about 90 mV together with about 75 C,
and must be retrained by register beyond that. Deskew and alignment take about 2,400 word clocks
(19 us). Continuous tracking is the first addition beyond the specification and is listed in
``signoff/pending``.

Lane trained at one end of the range and run at the other
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench run at another point than its corner's trains on the corner's committed parameter
file and runs the transistor lane at the point it is given, and it says which file it trained on.
At slow that file is measured at ss, 105 C and 1.71 V. Three runs, each schematic with div2 and
skip_sel extracted:

- A: the clock receiver before its cold change, run at -40 C and 1.71 V
  (``signoff sim signoff/robslip.toml lane --corner slow --at temp=-40 -j 3``, working tree of
  commit bb2fc20, 1,605 CPU s and 1,206 s of wall time);
- B: the merged design, run at -40 C and 1.71 V (the same command on commit f8daea4, 856 CPU s
  of lane transient and 462 s of wall time);
- C: the merged design, run at -40 C and 1.89 V, the far corner of the range
  (``... --at temp=-40 --at vdd=1.89 -j 3`` on commit f8daea4, 952 CPU s and 505 s).

.. list-table::
   :header-rows: 1

   * - Figure
     - A
     - B
     - C
   * - trained on (tests/cases/params_slow.txt, ss, 105 C, 1.71 V)
     - code 38, one slip, swap
     - code 37, one slip, swap
     - code 37, one slip, swap
   * - clock path's drift from training, drift table at the trained code (model)
     - +221 ps, 0.44 UI
     - +48 ps, 0.096 UI
     - -487 ps, -0.97 UI
   * - timing margin at 1e-12 after that drift, ``robslip_margin`` (model, estimate)
     - -0.31 UI
     - 0.387 UI
     - -1.43 UI
   * - sampling point from the nearest eye centre (lane)
     - 0.433 UI
     - 0.093 UI
     - 0.034 UI
   * - eye at the slicer input (lane)
     - 163.8 mV, 0.974 UI
     - 164.2 mV, 0.970 UI
     - 162.8 mV, 0.965 UI
   * - PRBS7 errors (lane)
     - 11 of 280 bits
     - 0 of 280 bits
     - 0 of 280 bits
   * - words equal to those sent, trained alignment (lane)
     - 11 of 19 replayed
     - 19 of 19
     - 0 of 19
   * - alignments replayed (lane)
     - 4 of 16 (the bench stops there)
     - 16 of 16
     - 16 of 16

The model's margins come from ``robslip_margin --params tests/cases/params_slow.txt --code 37
--drift-temp-c -145`` (code 38 for A, and ``--drift-vdd-v 0.18`` added for C) with the slow blocks
run's terms of each design: for A 1.49 ps rms of clock jitter, 18.7 mV of slicer offset and 5.16% of
duty mismatch; for B and C 1.49 ps rms, 15.7 mV (the mean's size and 3 sigma) and 5.18%, from the
slow blocks run of make params on commit f32bd96. In A the sampling point sat 0.43 UI from the
centre, at the eye's edge, and the slopes of the earlier parameter files had promised more than 0.3
UI after the whole 145 C. The merged design's low-threshold inverters in clk_rx flatten the
temperature term, and B keeps the trained alignment with the sampling point 0.093 UI from the
centre, where the table put 0.096 UI: a temperature change alone across the range no longer needs
retraining at slow.

The supply does. In C the drift table puts the clock path 487 ps earlier, within 0.03 UI of one UI,
and the lane samples 0.034 UI from an eye centre, so each slicer takes the neighbouring bit near its
centre. The PRBS7 comparison, which finds the sequence at any phase, counts no error, but none of
the 19 words replayed at the trained alignment equals the one sent. The latency replay, which gives
each of the 16 alignments' framing of the received bits, puts every alignment three bits from where
it lay in B (framing 2 in place of 5 at the trained one slip and swap). The sampling point's move to
the neighbouring bit accounts for one of those bits, and the other two were not traced. Both runs
were repeated on commit edcf0a3 (documents changed only) with the same figures. That is the case the
datasheet names for retraining: the least margin over the range comes from a change of vdd across
its 5%, and the datasheet gives the change after training at which the margin falls to 0.3 UI and to
zero. A retraining takes the deskew and alignment time, about 19 us.
