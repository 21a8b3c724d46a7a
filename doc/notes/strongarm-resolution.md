# StrongARM resolution at the slow corners

## Design

Each slicer is a double-tail comparator (`spice/strongarm.sp`) followed by a NAND SR latch
(`spice/sr_latch.sp`) that holds the decision for a clock period. The PMOS input pair, with its
32 um tail switch, charges xp and xn from ground while clk is low. Each of them drives the NMOS
input of one side of a latch stage whose nodes ap and an are precharged to vdd while xp and xn
are low, and the same node releases that side's precharge as it pulls the side down. The latch
stage's cross pairs are lvt devices. Two inverters take ap and an to the outputs, so that outp and
outn are low in reset and the winner rises while clk is low, as before, and the SR latch is
unchanged.

The slicer's resolution is the smallest input against vref's dc level at which both slicers, for
either sign, leave both SR latch outputs within 10% of their rails and the right way round before
the next ck crossing ends the evaluation phase. The blocks bench measures it at every corner
(`slicer_resolution_mv`, run slicer_resolution in `doc/model_parameters.rst`), and the project rows
slicer_resolution and slicer_resolution_cold hold it to 5 mV at the three corners and at ss,
1.71 V and -40 C.

## Failure

With the slicer a PMOS-input StrongARM whose outputs were pulled low in reset, at ss the
StrongARM left a 10 mV input half resolved 340 ps after its clock edge (outputs near 0.93 V and
0.48 V at -40 C), and the SR latch read the half-resolved pair as both set. Nineteen sizings took
the resolution at ss, 1.71 V and -40 C from 23.1 mV to 13.0 mV (`signoff sim signoff/robslip.toml
blocks --corner slow --at temp=-40`), against the 5 mV of the row.

## Cause

The StrongARM's outputs rose together from ground and regenerated around mid-rail. At ss and
-40 C the NMOS and PMOS thresholds add up to nearly the whole 1.71 V supply, so a latch resolving
near mid-rail has little gain, and the decision time grew by 45 to 70 ps for each halving of the
input. Wider cross pairs or stronger SR latch inputs only loaded the outputs.

## Attempts

The figures are from the resolution runs of `benches/params.py` (`resolution()`), driven alone
at the corner named with the kit's corner models and the cell netlist of a blocks run (div2 and
skip_sel extracted, every other cell schematic). The first nineteen rows are the StrongARM's
sizings. The first seven were made before the deck carried the tree's first stage as the SR
latches' load, the rest with it, and they lacked the kit's ngspice compatibility mode
(ngbehavior=hsa), which signoff sets. Run again with it, the cells as drawn gave 8.1 mV at ss and
105 C and 23.1 mV at -40 C (7.7 and 19.8 mV in the table), and the kept sizes 3.4 mV at 105 C and
13.0 mV at -40 C (10.9 mV in the table). The double-tail rows were run with that mode, at -40 C
on signoff's own model header of the crossing and at the three corners on headers written the
same way with each corner's model files. The first four double-tail rows had 2 um NMOS inputs and
2 um precharge devices, the later ones the final sizes unless named. A time is the slowest
decision at 5 mV where no resolution was searched.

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
| double tail, ap and an straight into the NAND latch, 8 um tail, standard cross pairs | 5 mV never resolved, 13 mV in 467 ps | | | |
| the same with ap and an precharged and lvt cross pairs | 5 mV never resolved | | | |
| the same through output inverters into sr_latch, 8 um tail | 5 mV in 462 ps | | | |
| the same, 32 um tail | 5 mV in 408 ps | | | |
| 48 um tail, NMOS inputs 4 um, precharge 1 um, reset 2 um, a latch of pull-up and pull-down inputs in place of sr_latch | 2.3 mV | 4.2 mV | 3.9 mV | 6.1 mV |
| the same with a 32 um tail and 1 um reset | 2.8 mV | 4.5 mV | 2.4 mV | 5.2 mV |
| the same with 5 fF from clk to each input | | 6.6 mV | | 3.9 mV |
| the same with the reset of xp and xn delayed by two inverters | | not resolved at 25.6 mV | | 8.6 mV |
| output inverters into sr_latch, no junction areas or second-stage wire (kept circuit) | 1.3 mV | 1.5 mV | 0.8 mV | 1.3 mV |
| kept circuit as committed | 1.7 mV | 2.1 mV | 0.5 mV | 0.9 mV |

The latch of pull-up and pull-down inputs (a sense-amplifier flip-flop's output stage, with PMOS
pull-ups driven straight from ap and an) was faster, but its figures moved by several mV from one
sizing to the next, and at each corner one sign of one slicer failed below a few mV. The
inputs of that latch and of the NAND latch load ap and an by the state the latch holds, so the
precharged nodes fell at different rates after every change of the decision. The output
inverters load both nodes alike whatever the latch holds.

## Fix

The slicer is now the double-tail comparator described above. The latch stage starts from vdd,
where its lvt NMOS cross pair has its full gate drive, and its mismatch is divided by the first
stage's gain. The PMOS input pair and its 32 um tail are as before, so the load on ck and ckb and
the pair's share of the offset are unchanged, and the reset devices on clk total 2 um against
2.5 um before. Note that the aperture is set by how soon xp and xn cross the latch stage's
threshold, so the tail switch sets it.

The figures below are from signoff's blocks runs of commit 0d5c022 (schematic, div2 and skip_sel
extracted), `signoff sim signoff/robslip.toml blocks --corner typical`, `--corner slow` and
`--corner slow --at temp=-40` for the crossing. The figures before are, at the crossing, from the
same run on commit 9605477, and at the corners the resolution, tree margin and timing margin of
the CI run of 18812f7 and the slicer parameters of the committed parameter files. The blocks run
at fast was not finished when this note was written, and the resolution run of the attempts
table gave 0.9 mV there on the committed cells. The typical and slow runs also gave 0.8 and
1.7 mV at -40 C. The typical run's timing margin is 0.038 UI below that of the CI run, which is
of an earlier commit, and the cause was not traced.

| Figure, now (before) | Typical | Slow | Fast | ss, 1.71 V, -40 C |
|---|---|---|---|---|
| Slicer resolution | 0.5 mV (1.5 mV) | 2.1 mV (3.4 mV) | not run (1.8 mV) | 1.7 mV (13.0 mV) |
| Slicer offset, no mismatch | -0.9 mV (-2.0 mV) | -2.4 mV (-1.9 mV) | not run (-2.1 mV) | 1.0 mV (2.9 mV) |
| Slicer aperture | 42.8 ps (39.8 ps) | 46.7 ps (30.3 ps) | not run (33.7 ps) | 62.6 ps (60.0 ps) |
| Clock to q, 100 mV | 235.7 ps (248.2 ps) | 288.8 ps (291.5 ps) | not run (198.7 ps) | 313.4 ps (340.6 ps) |
| Clock to q, 10 mV | 255.6 ps (320.9 ps) | 326.7 ps (392.9 ps) | not run (253.9 ps) | 325.5 ps (552.1 ps) |
| Tree capture margin, smallest | 265.8 ps (267.4 ps) | 165.1 ps (164.8 ps) | not run (338.3 ps) | 179.1 ps (178.5 ps) |
| Timing margin at 1e-12, estimate | 0.494 UI (0.532 UI) | 0.479 UI (0.469 UI) | not run (0.473 UI) | 0.338 UI (0.227 UI) |

At typical the one-lane energy estimate of the blocks bench is 7.22 pJ/bit, with 0.92 mW in
both slicers and their SR latches, and the eight-lane estimate 3.15 pJ/bit (3.06 pJ/bit in the
CI run of 18812f7). `signoff sim signoff/robslip.toml slicer --corner typical` on 0d5c022 gave a
slicer offset of -11.6 to 14.7 mV (mean and 3 sigma of 10 mismatch samples, schematic) against
the 25 mV limit, after -15.8 to 18.7 mV. The blocks runs miss params_change and
params_level_change (65.3 ps and 1.1 mV at typical), since the committed parameter files still
hold the StrongARM's clock to q and offset.

The kickback on vref, from `benches/blocks/slicer_check.sp` on the committed cells with the kit's
models of each corner (schematic, run alone), is 4.26, 3.91 and 4.75 mV at typical, slow and fast
and 2.88 mV at the crossing, against 4.40, 3.95, 4.86 and 2.96 mV with the StrongARM. That deck
still decides its -2 mV bit wrongly at each corner, as before, and the slicer with its SR latch
draws 0.45 mW there at typical against 0.36 mW.

The planted fault `tests/faults/slicer_pair_width.patch` still applies (`patch --dry-run`), and with
it the nominal offset from `benches/slicer.sp` at typical is 62.6 mV (run alone, no mismatch),
against the 25 mV of slicer_offset.
