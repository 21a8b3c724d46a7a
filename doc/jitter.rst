Random jitter of the clock path
===============================

The slicers sample on edges that have crossed the whole receive clock path: clk_rx, the deskew
line and clk_buf. Each stage adds the noise of its own devices to its output, and that noise moves
the edge by the noise voltage over the edge's slope. ``benches/jitter.py`` finds this stage by
stage and adds the terms in squares, which gives the Gaussian clock-path term of the timing
margin. A ``.noise`` run of the whole path has no meaningful gain, since the path is either at a
rail or, with every stage at its trip point, has a gain without bound.

Stages
------

The circuit is wired as ``spice/rx_slice.sp`` wires it: both rx_term, vref_div, clk_rx,
deskew_line with the code on its dly inputs, clk_buf, both StrongARM slicers with their SR latches,
the retiming latch and div2 on ck and ckb, 22 fF on ck2 and ck2b for skip_sel's inputs, and the
wire estimates of rx_slice. Internal nodes are reached by their hierarchical names
(``xclkrx.ia``, ``xdeskew.s5``, ``xclkbuf.a1``), so every cell is simulated unchanged.

.. list-table::
   :header-rows: 1
   :widths: 28 20 30 22

   * - Stage
     - Input held
     - Output, ck path / ckb path
     - Cell
   * - rx_pair
     - pad_c
     - ia / ib
     - clk_rx
   * - rx_selfbias
     - ia, ib
     - ya / yb
     - clk_rx
   * - rx_phase
     - ya, yb
     - p1 / n1
     - clk_rx
   * - rx_driver
     - p1, n1
     - ck_out
     - clk_rx
   * - line_input
     - ck_out
     - s0
     - deskew_line
   * - line_stage1 to line_stage32
     - s(k-1)
     - sk
     - deskew_line
   * - line_output
     - s32
     - ckd
     - deskew_line
   * - buf_split
     - ckd
     - inb / b0
     - clk_buf
   * - buf_first
     - inb, b0
     - a1 / b1
     - clk_buf
   * - buf_second
     - a1, b1
     - a2 / b2
     - clk_buf
   * - buf_output
     - a2, b2
     - ck / ckb
     - clk_buf

Noise run
---------

Each input is held at its trip point by a noiseless source. The source follows the dc level of
the stage's own output through a 1 Gohm and 1 F low-pass and drives the input through 1 mohm, so
at dc the input sits where the output equals it, and at every swept frequency it is quiet. A stage
that is not being measured has its source behind 1 Tohm. Every third stage is held at once, so
three operating points serve all 42 stages. The stage after each measured one runs free, so the
measured output carries the Miller load of its real next stage.

The clock pad is held by the package's clock line, ended at its far side in 50 ohm to a dc
source. The source is scaled once in the run so that the pad sits at its running mean from the
edge run, and the termination's and the package's own noise reach the first stage. clk_rx's
squelch output (disable) is held low, as while a clock runs.

The ``.noise`` sweep runs from 1 MHz to 1 THz at 20 points a decade on the sparse solver, since
with KLU ngspice 45 gives no noise totals (the run fails if its log names KLU). ``jitter.py``
integrates the spectrum itself, in trapezoids over log frequency, and adds to each stage a tail
beyond 1 THz taken as falling with 1/f\ :sup:`2`. It fails if the tails raise the total by more
than 5%. The device models leave a flat floor of 0.2 to 0.5 nV/sqrt(Hz) above about 100 GHz,
which holds 0.5% to 9% of a stage's power, and 20% at b0, the output of clk_buf's pass gate, whose
own noise is small (1.0 to 1.3 mV). Loaded stages of the deskew line whose own units and those of the next
two stages are switched alike at the code share one spectrum, so the 32 stages took 3 to 5 noise
analyses in the runs below.

Edge run
--------

The same receiving circuit, behind the clock driver of tx_slice at its default code and the
package pair, runs from clk_rx's running state at the same corner and code, for 6.5 ns at code 0
up to 9 ns at code 127, with 5 ps steps (slopes within 2% of those with 2 ps steps at typical and
code 64, and within 4% with 10 ps). Each output's slope is the least-squares line through the
samples within 10% of its swing around its level in the noise run, averaged over the rising and
over the falling edges of the last 2.2 ns.

Combination
-----------

The odd slicer decides at the falling edge of ck and the even one at the falling edge of ckb,
which a rising edge at the pad makes. For each of the two, every stage output moves in a known
direction, and the stage's term is its rms noise over the slope of that edge. clk_rx's stages
count the worse of their two sides, an upper bound because the b side reaches ck_out only through
the cross-coupled pair. clk_buf's stages count the a chain for ck and the b chain for ckb. The
terms are added in squares for each sampling edge, and ``clock_jitter_rms_s`` is the worse of the
two. ``stage_jitter(stage, sides)`` gives one stage's terms and ``combined_jitter(terms)`` the
totals, and ``tests/test_jitter.py`` holds both to a two-stage known answer with unequal rising and
falling slopes, so stages added linearly, the slopes swapped or the wrong pad edge each fail it.

``clock_jitter(env, code)`` takes the environment of ``benches/lane.py`` (``SIGNOFF_HEADER``,
``SIGNOFF_NETLIST``, ``SIGNOFF_CORNER``, ``vdd``, ``vddq``, ``dir``) and a deskew code from 0 to
127. It writes ``jitter_edges.sp`` and ``jitter_noise.sp`` with their logs and data into
``env["dir"]``, and returns:

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Key
     - Value
   * - clock_jitter_rms_s
     - total rms jitter of the worse sampling edge, in seconds
   * - edge
     - that edge, ``ck_fall`` (odd slicer) or ``ckb_fall`` (even slicer)
   * - edges_rms_s
     - the total of each sampling edge
   * - stage_jitter_s
     - each stage's term at the worse edge, by stage name, from the pad to ck
   * - stages
     - for each stage its name, its terms at both edges (``jitter_s``) with the tail share of the
       output counted (``tails``), and for each output node the rms noise,
       the level, the shares below 100 MHz, above 100 GHz and in the tail, the rising and falling
       slopes, and the stage whose spectrum it took
   * - code, corner, pad_mean_v, pad_level_v
     - the run's code and corner, and the pad's level in the edge run and the noise run
   * - cpu_s, cpu_edges_s, cpu_noise_s, decks
     - CPU time of the ngspice runs, and the two decks

``report(result)`` gives one line for each stage and the totals, none in the ``name = value`` form
of figures. Alone, ``python3 benches/jitter.py --corner CORNER --code CODE --from RUN`` makes
``build/jitter/CORNER_codeCODE/`` with the corner header of the signoff run folder RUN and a cell
netlist of RUN's extracted cells with the schematic cells of ``spice/``, prints the stage lines and
``clock_jitter_rms_ps``. ``--netlist CELLS`` takes a whole cell netlist as it is.

Results
-------

The figures are schematic (the drawn div2 is simulated extracted, as a load on ck and ckb). Each
comes from

.. code-block:: sh

   python3 benches/jitter.py --corner CORNER --code CODE --from build/jitter/signoff_CORNER \
       --netlist build/jitter/cells_CORNER.spice

at the corner and code of its column and row. ``signoff_CORNER`` holds ``header.spice`` and
``cells.spice`` of the blocks bench at that corner from ``signoff run signoff/robslip.toml`` on a
clone of commit c0fedb1. ``cells_CORNER.spice`` is the netlist that the command builds without
``--netlist``, taken once for all nine runs: the extracted div2 and skip_sel of that run and the
schematic cells of commit c0fedb1 with the StrongARM's 32 um tail switch and the SR latch's 3 um
pull-ups, which were not yet committed. The falling edge of ck is the worse edge in every run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - clock_jitter_rms_s (ps)
     - Typical
     - Slow
     - Fast
   * - Code 0
     - 0.93
     - 1.36
     - 0.69
   * - Code 64
     - 1.07
     - 1.64
     - 0.75
   * - Code 127
     - 1.23
     - 1.99
     - 0.82

The deskew line's share grows with the code, as its switched units slow each stage's edges, and
clk_rx's share does not depend on it. Below are the terms of each stage at code 64. The terms of
the 32 loaded stages differ only by their edge's direction and by their units.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Stage, code 64 (fs)
     - Typical
     - Slow
     - Fast
   * - rx_pair
     - 635
     - 860
     - 495
   * - rx_selfbias
     - 484
     - 743
     - 351
   * - rx_phase
     - 88
     - 125
     - 74
   * - rx_driver
     - 50
     - 84
     - 30
   * - line_input
     - 122
     - 174
     - 89
   * - line_stage1 to line_stage32, each
     - 94 to 123
     - 163 to 201
     - 56 to 78
   * - line_stage1 to line_stage32, in squares
     - 653
     - 1098
     - 391
   * - line_output
     - 86
     - 154
     - 50
   * - buf_split
     - 170
     - 273
     - 129
   * - buf_first
     - 72
     - 122
     - 48
   * - buf_second
     - 75
     - 99
     - 68
   * - buf_output
     - 75
     - 111
     - 46
   * - Total, falling edge of ck
     - 1068
     - 1639
     - 751
   * - Total, falling edge of ckb
     - 1038
     - 1624
     - 719

clk_rx carries half to two thirds of the power at code 64, most of it in the input pair and the
self-biased inverters. Their outputs swing slowly (ia at 1.8 to 2.9 mV/ps, ib at 1.0 to 1.5 mV/ps),
and rx_pair counts ib, the worse side. With ia alone it would be 260 to 510 fs. clk_buf's largest
term is the first inverter's (inb), whose output carries 4.9 to 7.2 mV of noise.

The pad sat within 0.2 mV of its running mean in every noise run. The tails beyond 1 THz stayed
within the 5% check in every run.

Limits
------

The noise of each stage is that of its small-signal circuit at the trip point. From 12% to 62% of
the power of the inverter stages lies below 100 MHz, flicker noise referred to the
output through the stage's full dc gain, which an edge of 30 to 60 ps does not see, so those terms
are upper bounds. Starting the sweep at 1 kHz in place of 1 MHz raised the total at typical and
code 64 from 1.07 ps to 1.13 ps (the same command with ``NOISE_START`` at 1 kHz). Supply noise,
the far die's jitter and the deterministic terms are not part of this figure. The figures are
from 43 to 88 CPU seconds for each corner and code, 30 to 50 s of it in the edge run, on a machine
shared with other jobs.
