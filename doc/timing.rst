Capture timing of the tree
==========================

The 1:8 tree has three captures: the first demux stage on both edges of ck2s, the second stage on
both edges of ck4, and the logic on the falling edge of ck4. The first two must keep at least
150 ps of setup and of hold at every corner, beyond the window that demux12 itself needs. The
blocks bench measures them at each corner on the schematic and prints the worst of each stage
(``tree_setup_first_ps``, ``tree_hold_first_ps``, ``tree_setup_second_ps``,
``tree_hold_second_ps``) and the smallest of the four (``tree_margin_ps``), which the project
row tree_margin holds at 150 ps.

Measured margins
----------------

The figures are from one ``make params`` run (blocks bench at each corner, commit 3ab5bb6,
schematic netlists with div2 and skip_sel extracted). Each is the worst capture of its stage. The logic's capture is given with no
window subtracted.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Capture
     - Typical
     - Slow
     - Fast
   * - First stage, setup (ps)
     - 475
     - 484
     - 462
   * - First stage, hold (ps)
     - 263
     - 167
     - 340
   * - Second stage, setup (ps)
     - 1129
     - 1136
     - 1120
   * - Second stage, hold (ps)
     - 738
     - 672
     - 796
   * - tree_margin_ps
     - 263
     - 167
     - 340
   * - Logic on the falling edge of ck4, setup (ps)
     - 1737
     - 1651
     - 1791
   * - Logic on the falling edge of ck4, hold (ps)
     - 2197
     - 2267
     - 2156

Every capture keeps at least the 150 ps that the budget requires at every corner. The smallest
margin is the hold of the first stage at slow, 167 ps.

How they are measured
---------------------

Every stream and every stage output changes a fixed delay after the clock edge that launches it.
Both 1 Gb/s streams change after the falling edge of ck, since the odd slicer decides there and
the retiming latch passes the even decision then. The first-stage outputs change after the rising
edge of ck2s, and the tree outputs after the rising edge of ck4. The receiver run of the blocks
bench (``doc/model_parameters.rst``) holds each bit at 10 mV or 100 mV beyond the slicer's
threshold, two bits of each stream small and two large in turn, so it sees the latest change of
each stream (after a small input) and the earliest (after a large one).

For every capture edge after START + 14 ns, the setup margin is the time from the latest possible
change before the edge to the edge, less the setup that demux12 needs at its pins. The hold margin
is the time from the edge to the earliest possible next change, less the hold that demux12 needs.
The capture run finds that window by bisection at the pins of two demux12 cells on a 500 MHz
clock, for rising and falling data, and the second stage uses the same window. The logic's own
flip-flop is not in the netlist, so its capture is given without any window subtracted.

Times in the tree
-----------------

Delays are from the receiver run, windows of demux12 from the capture run, in ps.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Item
     - Typical
     - Slow
     - Fast
   * - ck2s rise after the rising edge of ck
     - 316
     - 417
     - 241
   * - ck2s fall after the rising edge of ck
     - 320
     - 410
     - 249
   * - Even stream change after the falling edge of ck
     - 170 to 229
     - 203 to 295
     - 137 to 182
   * - Odd stream change after the falling edge of ck
     - 240 to 352
     - 284 to 438
     - 189 to 278
   * - First-stage outputs change after the rising edge of ck2s
     - 186 to 252
     - 252 to 335
     - 138 to 189
   * - ck4 rise after the falling edge of ck2s
     - 382
     - 488
     - 306
   * - ck4 fall after the falling edge of ck2s
     - 371
     - 476
     - 289
   * - Tree outputs change after the rising edge of ck4
     - 190 to 255
     - 256 to 337
     - 143 to 193
   * - demux12 setup / hold needed, rising capture
     - 2 / 1
     - 8 / 4
     - 1 / 0
   * - demux12 setup / hold needed, falling capture
     - -57 / 70
     - -73 / 112
     - -46 / 45

The falling capture needs its window about 60 ps to 90 ps after the falling edge of ck2s at the
pins, since it samples on the output of its own clock inverter.

The tightest capture is the falling-edge capture of the even stream at slow. ck2s falls about
0.41 ns after the rising edge of ck there, less than 0.1 ns before ck falls, while the even stream
leaves the retiming latch at least 0.2 ns after ck falls and the falling capture of demux12 needs
0.12 ns of hold. Before the output nand of skip_sel was widened, ck2s fell later and this capture
kept 148 ps (``doc/notes/tree-first-stage-hold.md``). With the first cut of clk_rx the capture
kept 170 ps. The coupled clk_rx is centred on its own output, so the clock reaches ck with a
duty-cycle error of -1.37% at slow in place of +0.10%, and ck falls about 14 ps earlier. With div2
and skip_sel drawn and extracted, div2 takes ck and ckb from clk_buf in place of its own phase
inverters (``doc/notes/div2-drawn-clock-path.md``), ck2s rises 417 ps after ck at slow against 435 ps on
the schematic, and the capture keeps 167 ps. It still falls one for one with the high phase of ck,
so a duty-cycle error beyond the nominal one, such as clk_rx's under mismatch, comes off it
(``doc/design_review.rst``, R24).

A skip stretches one low phase of ck2s to 2 ns. The first-stage outputs then change 1 ns later
than usual, and the next ck4 edge follows the next falling edge of ck2s, so the margins above hold
across a skip. The receiver run has no skip, so this rests on that reasoning alone.
