Capture timing of the tree
==========================

The 1:8 tree has three captures: the first demux stage on both edges of ck2s, the second stage on
both edges of ck4, and the logic on the falling edge of ck4. Each needs at least 150 ps of setup
and of hold at the slow and fast corners, after the aperture of the capturing cell. The budget
below is built from first-cut block simulations of the schematic, each named with its deck. Times
are in ns from the rising edge of ck at the slicers. The lane itself has not yet printed these
margins. That is the job of the blocks bench, which does not measure them yet.

Streams into the first stage
----------------------------

The odd slicer decides at the falling edge of ck and its SR latch changes a clk-to-q later. The
even slicer decides at the rising edge, and its decision waits in the retiming latch, which opens
at the falling edge. Both 1 Gb/s streams therefore change at the falling edge plus one clk-to-q.

.. list-table::
   :header-rows: 1

   * - Delay
     - Slow
     - Fast
     - Source
   * - StrongARM and SR latch, clk-to-q at 10 mV (100 mV)
     - 0.392 (0.291)
     - 0.248 (0.189)
     - benches/blocks/slicer_check.sp
   * - dlatch, ck-to-q
     - 0.300
     - 0.177
     - benches/blocks/tree_check.sp
   * - Streams change, after the rising edge of ck
     - 0.79 to 0.89
     - 0.68 to 0.75
     -
   * - Stable window, after the rising edge of ck
     - -0.11 to 0.79
     - -0.25 to 0.68
     -

First stage
-----------

ck2s is made from ck by div2 and skip_sel and drives the first stage directly. Both of its edges
follow rising edges of ck. A buffered copy of ck2s was 0.29 ns later at slow and put the capture
only 0.15 ns before the streams change, so the buffer now serves the ck4 divider alone.

.. list-table::
   :header-rows: 1

   * - Item
     - Slow
     - Fast
     - Source
   * - ck2s after the rising edge of ck
     - 0.407
     - 0.245
     - benches/skip.sp (ck2s_delay_ps)
   * - demux12 aperture, rising capture, setup / hold
     - 0.025 / 0.029
     - 0.013 / 0.012
     - benches/blocks/tree_check.sp
   * - demux12 aperture, falling capture, setup / hold
     - -0.035 / 0.085
     - -0.027 / 0.024
     - benches/blocks/tree_check.sp
   * - Setup margin, worse edge
     - 0.49
     - 0.48
     -
   * - Hold margin, worse edge
     - 0.30
     - 0.41
     -

Second stage and the logic
--------------------------

The ck4 divider toggles at the falling edge of ck2s, through the inverting side of clk_buf, so ck4
lands about half way through the 2 ns that each first-stage output holds.

.. list-table::
   :header-rows: 1

   * - Item
     - Slow
     - Fast
     - Source
   * - First-stage outputs change, after the rising edge of ck2s
     - 0.31 to 0.33
     - 0.18 to 0.19
     - benches/blocks/tree_check.sp
   * - ck4 after the falling edge of ck2s (clk_buf, then div2 at about 45 fF)
     - 0.60
     - 0.39
     - benches/blocks/clk_buf_check.sp, benches/blocks/div2_check.sp
   * - Setup margin, worse edge (ck4 at 1.60 and 1.39 after the rising edge of ck2s)
     - 1.24
     - 1.19
     -
   * - Hold margin, worse edge
     - 0.62
     - 0.77
     -
   * - Logic capture on the falling edge of ck4, setup / hold
     - 1.67 / 2.33
     - 1.81 / 2.19
     - half a ck4 period against the stage-two clk-to-q

A skip stretches one low phase of ck2s to 2 ns. The first-stage outputs then change 1 ns later
than usual, and the next ck4 edge follows the next falling edge of ck2s, so the margins above hold
across a skip.
