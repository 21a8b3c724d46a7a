# code_latch spread at ss and -40 C

## Failure

`signoff sim signoff/robslip.toml code_latch --corner slow --at temp=-40` (ss, 1.71 V, -40 C, res and cap high, schematic) gives spread_ps = 11.29 against the 10 ps of the row code_spread, with a setup margin of 488.65 ps. The CI run of commit c0fedb1 (`bash .ci/run`) gives 1.92 ps (typical), 5.02 ps (slow) and 4.27 ps (fast) at the locked corners. At ff, 1.71 V and 105 C the bench gives the figure listed in `doc/corners.rst`.

On the working tree of commit 12a250a, whose bench runs on KLU, the same command (`--out build/cold/latch_cold`) gives 11.30 ps and a setup margin of 488.63 ps, and the locked corners give 1.86 ps (typical), 4.94 ps (slow) and 4.40 ps (fast) (`signoff sim signoff/robslip.toml code_latch --corner CORNER --out build/cold/latch_CORNER`).

## Cause

The spread is set by one edge, not by one bit. Every output falls later than it rises, by 13.0 ps at ss and -40 C against 6.6 ps at the slow corner. Bits 0 to 5 cross within 0.3 ps of each other on either edge, and dly6, whose load is the line's own input rather than a fill, rises about 2 ps later and falls about 2 ps earlier than they do. At the carry from 64 to 63 dly6 falls last, 633.3 ps after word_clk falls, and dly0 rises first, at 622.0 ps, which gives the 11.30 ps. At the carry from 63 to 64 dly5 falls last and dly6 rises first, 11.08 ps apart. Where bit 6 sits in the logic's window does not matter, because every input has settled before the latches open.

The edges were read in copies of the signoff run's deck that also write the latch's inner nodes (`build/cold/latch_probe_CORNER`, ngspice on the run's own header and cells, schematic). Each copy printed the same spread_ps as the signoff run. The table splits the delay from word_clk's fall to dly0 into stages, for the fall of dly0 less its rise, at the mid-rail crossing of each node. The ss, -40 C column and the slow column differ in temperature only.

| Stage | fast | typical | slow | ss, -40 C |
|---|---|---|---|---|
| word_clk to ck (local buffer) | 0.3 | 0.2 | 0.2 | 0.1 |
| ck to n1 of latch b (input gate) | 42.9 | 45.4 | 48.2 | 80.1 |
| n1 to n2 (storage inverter) | -7.9 | 2.2 | 12.5 | -1.6 |
| n2 to qb (q buffer and q coupler) | -7.8 | -16.6 | -30.0 | -16.6 |
| qb to dly0 (output driver) | -30.8 | -28.3 | -24.2 | -49.0 |
| dly0, fall less rise | -3.3 | 2.9 | 6.6 | 13.0 |

Each output is driven from qb alone, so dly falls when latch b (on dinb) opens on a rising node and rises when latch b opens on a falling node. A falling node passes through the gate's nmos as soon as ck rises. A rising node waits for the latch's own ckn to fall, which turns on the gate's pmos and turns off the clocked feedback that holds n1 low. It is also drawn from dinb, the output of a minimum inverter (0.42/0.84 um). When latch b opens, dinb sags from 1.71 V to 1.39 V at -40 C (1.36 V at 105 C), while din, with 20 fF of route behind 1 kohm, sags only to 1.64 V. Latch a, opening on a rising din, reaches mid-rail at n1 41 ps before latch b at -40 C and 29 ps before it at 105 C. qb then rises 45 ps after latch b's n2 falls and about 97 ps after qa has fallen, so the q coupler does not bring it forward. The output driver's low p/n (1.2/0.84) makes dly rise more slowly than it falls, which takes back most of the latch's difference at the locked corners.

The cold end widens the input gate's term more than the output driver's. From 105 C to -40 C the opening on a rising node slows from 171 to 191 ps after ck, and the opening on a falling node speeds up from 123 to 111 ps, so the term grows by 32 ps. The driver moves the same way, its pull-up from 86 to 99 ps and its pull-down from 62 to 50 ps, but by 25 ps only. The storage inverter and q buffer together give -17.5 ps at slow and -18.2 ps at -40 C, so they do not move. At ss and 1.71 V the pfet's threshold rises from 0.59 V at 105 C to 0.89 V at -40 C and the nfet's from 0.71 V to 0.82 V (operating points in `doc/notes/clk_rx-cold-start.md`), so pfets slow down in the cold while nmos with the full supply on the gate speed up. The rising opening leans on pfets twice, in the pass gate and in the minimum inverter that supplies dinb, and the output driver only once.

Over the three locked corners and the crossing the fall less rise runs from -3.3 ps to 13.0 ps, 16.3 ps in all. The output driver's p/n moves every corner in the same direction (see Fix), so on its own it trades the cold end against fast, and centred it would leave about 8 ps either side, plus dly6's own 2 ps, against the 10 ps of the row.

## Fix

Open. Two sizings inside code_latch, tried together in copies of the probe decks, bring the three locked corners and both die crossings within the row, with little margin at slow.

The late edge is latch b's opening on a rising dinb, which the minimum complement inverter supplies. In copies of the probe decks with the seven complement inverters at twice the width (0.84/1.68 um, `build/cold/latch_comp2x_CORNER`, schematic), dinb sags only to 1.54 V at -40 C and n1 of latch b reaches mid-rail 26 ps sooner. The fall less rise at dly0 and spread_ps become:

| Corner | fall less rise, as drawn (ps) | spread_ps, as drawn | fall less rise, 0.84/1.68 complements (ps) | spread_ps, 0.84/1.68 complements |
|---|---|---|---|---|
| fast | -3.3 | 4.40 | -9.8 | 10.22 |
| typical | 2.9 | 1.86 | -4.7 | 5.38 |
| slow | 6.6 | 4.94 | 1.8 | 1.25 |
| ss, -40 C | 13.0 | 11.30 | -5.9 | 6.76 |

The range over the four narrows from 16.3 ps to 11.6 ps, but the stronger complements move every corner towards an early fall, and fast then misses the row by 0.22 ps. The output driver's p/n would have to move up from 1.2/0.84 to centre the range, which puts the fall later again at every corner. The larger complements also load the logic's din ports with twice the gate, and the latch's own setup time, which the bench does not search, may move.

With the same complements and the output pfets widened from 1.2 to 1.4 um (dly and dlyb drivers, `build/cold/latch_comp2x_p14_CORNER`), every corner run is within the row.

| Corner | fall less rise (ps) | spread_ps | setup_margin_ps |
|---|---|---|---|
| fast | -4.9 | 5.34 | 487.13 |
| typical | 1.1 | 0.90 | 487.20 |
| slow | 9.1 | 8.56 | 487.20 |
| ss, -40 C | 2.2 | 1.75 | 487.41 |
| ff, 1.71 V, 105 C | 0.5 | 0.29 | 487.19 |

The wider pfets move the fall later by 4.9 ps at fast and by up to 8.1 ps at -40 C, so the range widens again to 14.0 ps and the slow corner keeps only 1.4 ps of margin. A width between the two was not tried. The setup margin falls by about 1.4 ps with the heavier load on din. As drawn, ff at 1.71 V and 105 C gives 0.49 ps (`signoff sim signoff/robslip.toml code_latch --corner fast --at temp=105 --at vdd=1.71 --out build/cold/latch_ff_hot_low`).

These are copies of the decks with their cell file edited. The cell itself was not changed, so the sizing still has to be made in code_latch and run through signoff at every corner and crossing before this note can close.
