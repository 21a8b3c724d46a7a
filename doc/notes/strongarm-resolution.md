# StrongARM resolution at the slow corners

## Design

Each slicer is a PMOS-input StrongARM (`spice/strongarm.sp`) whose outputs are pulled low in reset
and rise while its clock is low, followed by a NAND SR latch (`spice/sr_latch.sp`) that holds the
decision for a clock period. The slicer's resolution is the smallest input against vref's dc level
at which both slicers, for either sign, leave both SR latch outputs within 10% of their rails and
the right way round before the next ck crossing ends the evaluation phase. The blocks bench
measures it at every corner (`slicer_resolution_mv`, run slicer_resolution in
`doc/model_parameters.rst`), and the project rows slicer_resolution and slicer_resolution_cold hold
it to 5 mV at the three corners and at ss, 1.71 V and -40 C.

## Failure

At ss the StrongARM left a 10 mV input half resolved 340 ps after its clock edge (outputs near
0.93 V and 0.48 V at -40 C), and the SR latch read the half-resolved pair as both set. At ss,
1.71 V and -40 C the blocks bench's offset ramp got no 1 from the odd slicer and stopped. With
the cells as they were (tail switch 16 um, NMOS cross pair 1 um, PMOS cross pair 4 um, NAND
pull-ups 2 um), the resolution was 8.1 mV at ss and 105 C and 23.1 mV at ss and -40 C.

## Cause

At ss the outputs climb slowly from their reset level, and at -40 C the SR latch's input
inverters switch only when the winning output is near 1 V, so most of the 500 ps phase is gone
before the latch moves. The decision that limits is the odd slicer deciding 1, since its SR
latch drives the tree's first stage directly and its q rises through the NAND pull-up. Close to
the threshold the decision time grows by 45 to 70 ps for each halving of the input at -40 C, so a
few tens of picoseconds anywhere in the path move the resolution by a factor of two. A wider
NMOS cross pair made it worse, because it loads the outputs and draws their common-mode current
to ground before the regeneration starts. A wider PMOS cross pair and stronger SR input
inverters made it worse in the same way, through the load on the StrongARM outputs.

## Attempts

The figures are from the resolution runs of `benches/params.py` (`resolution()`), driven alone
at the corner named with the kit's corner models and the cell netlist of a typical blocks run
(div2 and skip_sel extracted, every other cell schematic). The first seven rows were made before
the deck carried the tree's first stage as the SR latches' load, the rest with it. Sizes not
named are as before. These runs lacked the kit's ngspice compatibility mode (ngbehavior=hsa),
which signoff sets. Run again with it, the cells as drawn gave 8.1 mV at ss and 105 C and
23.1 mV at -40 C (7.7 and 19.8 mV in the table), and the kept sizes 3.4 mV at 105 C (the same)
and, in the blocks bench, 13.0 mV at -40 C (10.9 mV in the table). The order of the attempts is
taken from the table.

| Attempt | ss, -40 C | ss, 105 C | tt | ff, -40 C |
|---|---|---|---|---|
| as drawn, without the tree's load | 15.1 mV | 4.4 mV | 0.5 mV | |
| NMOS cross pair 2 um | 19.4 mV | | | |
| NMOS cross pair 4 um | 25.6 mV unresolved | | | |
| tail 24 um | 11.7 mV | | | |
| tail 32 um | 10.0 mV | | | |
| tail 24 um, NMOS cross pair 0.6 um | 10.8 mV | | | |
| tail 32 um, NMOS cross pair 0.6 um | 9.2 mV | | | |
| as drawn | 19.8 mV | 7.7 mV | | |
| tail 32 um, NMOS cross pair 0.6 um | 11.4 mV | | | |
| the same, SR input NMOS 2 um | 13.0 mV | | | |
| tail 32 um, NMOS cross pair 0.6 um, NAND pull-ups 3 um | 10.1 mV | 5.1 mV | 2.3 mV | 2.2 mV |
| the same, PMOS cross pair 8 um | 13.1 mV | | | |
| the same, PMOS cross pair 6 um | 11.9 mV | | | |
| the same, PMOS cross pair 3 um | 11.2 mV | | | |
| the same with tail 24 um, PMOS cross pair 8 um | 15.2 mV | | | |
| tail 32 um, NMOS cross pair 0.6 um, input-driven NAND pull-ups 4 um | 10.5 mV | 6.8 mV | | |
| tail 48 um, NMOS cross pair 0.6 um, NAND pull-ups 3 um | 10.0 mV | 1.8 mV | 3.1 mV | 3.4 mV |
| tail 48 um, NAND pull-ups 3 um | 10.7 mV | | | |
| tail 32 um, NAND pull-ups 3 um (kept) | 10.9 mV | 3.4 mV | 1.4 mV | 1.9 mV |

## Fix

The tail switch is 32 um and the four NAND pull-ups of the SR latch are 3 um. The larger tail
charges the outputs sooner, and the pull-ups bring the odd stream up through its load sooner.
The tail of 48 um with a 0.6 um NMOS pair gave the same figures within 1.6 mV, but it loads ck
and ckb twice as much and raises the NMOS pair's mismatch. The 32 um tail takes 38 fF of charge
over the swing from its clock at typical, against 21 fF at 16 um, and the skip run of the blocks
bench carries the difference on ck and ckb. With the larger tail the negative input is the
slower sign at typical and fast, where it was the faster before, which points to a threshold
moved by the tail's kickback.

`signoff sim signoff/robslip.toml slicer --corner typical` gave a slicer offset of 18.7 mV (mean
and 3 sigma of 10 mismatch samples, schematic) against the 25 mV limit, after 18.3 mV before.

The blocks bench (`make params`, schematic netlists with div2 and skip_sel extracted) gave the
figures below with the kept sizes. The figures before are those of the committed parameter files
that this run replaced, made with the cells as drawn and before the other changes of the tree
since then, so the differences are not the slicer's alone.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| slicer_resolution_mv | 1.5 | 3.4 | 1.8 |
| slicer_offset_mv, before | -2.0, -0.12 | -1.9, 0.00 | -2.1, 0.12 |
| slicer_aperture_ps, before | 39.8, 51.7 | 30.3, 52.4 | 33.7, 42.8 |
| slicer_clk_to_q_ps, before | 248.2, 270.4 | 291.5, 327.4 | 198.7, 216.8 |
| slicer_clk_to_q_small_ps, before | 320.9, 349.6 | 392.8, 439.1 | 252.3, 278.6 |
| clock_rise_delay_ps, before | 1955.2, 1943.0 | 3511.9, 3495.5 | 1524.1, 1514.8 |
| duty_cycle_error_pct, before | -1.97, -1.26 | -2.31, -1.44 | -0.90, -0.25 |
| tree_margin_ps | 267.4 | 164.8 | 338.3 |

The slicer's offset with no mismatch moved to about -2 mV through the larger tail's kickback on
vref, which the model takes from the parameter file. The clock path is 9 to 16 ps slower and
its duty-cycle error 0.65 to 0.87 points larger than in the committed files. The heavier load
of the tail switches on ck and ckb is one cause, and the other changes since then are another.

At ss, 1.71 V and -40 C (`signoff sim signoff/robslip.toml blocks --corner slow --at temp=-40`)
the bench now runs through, with a resolution of 13.0 mV, an offset of 2.9 mV, an aperture of
60.0 ps, clock to q of 340.8 ps and 551.8 ps at 100 mV and 10 mV, and a tree margin of 178.9 ps.
The 10 mV clock to q is longer than the 500 ps phase, as the resolution says.

Each of the nine resolution runs took about 7.5 CPU seconds at that crossing, so they add about
70 s to a blocks run, which took 942 CPU seconds in all there.

## Open

At ss, 1.71 V and -40 C the resolution stays at 13.0 mV (`signoff sim signoff/robslip.toml
blocks --corner slow --at temp=-40`, schematic, div2 and skip_sel extracted) against the 5 mV
of the row slicer_resolution_cold. Sizing alone gained a factor of two there, and the remaining
factor needs a faster structure, for example an SR latch input that switches well below 1 V without
reading a half-resolved pair as set, or outputs that start their rise from a precharged level.
