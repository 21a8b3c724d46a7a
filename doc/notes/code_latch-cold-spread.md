# code_latch spread at ss and -40 C

## Failure

`signoff sim signoff/robslip.toml code_latch --corner slow --at temp=-40` (ss, 1.71 V, -40 C, res and cap high, schematic) gave spread_ps = 11.29 against the 10 ps of the row code_spread, with a setup margin of 488.65 ps. The CI run of commit c0fedb1 (`bash .ci/run`) gave 1.92 ps (typical), 5.02 ps (slow) and 4.27 ps (fast) at the locked corners. On the working tree of commit 12a250a, whose bench runs on KLU, the same command gave 11.30 ps, and the locked corners gave 1.86, 4.94 and 4.40 ps.

## Cause

The spread is set by one edge, not by one bit. Every output fell later than it rose, by 13.0 ps at ss and -40 C against 6.6 ps at the slow corner. Bits 0 to 5 cross within 0.3 ps of each other on either edge, and dly6, whose load is the line's own input rather than a fill, rises about 2 ps later and falls about 2 ps earlier than they do. At the carry from 64 to 63 dly6 fell last, 633.3 ps after word_clk fell, and dly0 rose first, at 622.0 ps, which gave the 11.30 ps.

The edges were read in copies of the signoff run's deck that also write the latch's inner nodes (schematic), each of which printed the same spread_ps as the signoff run. Each output is driven from qb alone, so dly falls when latch b (on dinb) opens on a rising node and rises when latch b opens on a falling node. A falling node passes through the gate's nmos as soon as ck rises. A rising node waits for the latch's own ckn to fall, which turns on the gate's pmos and turns off the clocked feedback that holds n1 low. It was also drawn from dinb, the output of a minimum inverter (0.42/0.84 um). When latch b opens, dinb sagged from 1.71 V to 1.39 V at -40 C (1.36 V at 105 C), while din, with 20 fF of route behind 1 kohm, sags only to 1.64 V.

From 105 C to -40 C the opening on a rising node slowed from 171 to 191 ps after ck, and the opening on a falling node sped up from 123 to 111 ps, so the input gate's share of fall less rise grew from 48 to 80 ps. The output driver's low p/n (1.2/0.84) makes dly rise more slowly than it falls and took back most of that at the locked corners, but it moved by 25 ps only over the same change. The storage inverter and q buffer did not move. At ss and 1.71 V the pfet's threshold rises from 0.59 V at 105 C to 0.89 V at -40 C and the nfet's from 0.71 V to 0.82 V (operating points in `doc/notes/clk_rx-cold-start.md`). The rising opening leans on pfets twice, in the pass gate and in the inverter that supplies dinb, and the output driver only once.

## Fix

The seven complement inverters are 0.84/1.68 um, twice the minimum, so dinb sags only to 1.54 V at -40 C and latch b's n1 reaches mid-rail 26 ps sooner. That moves every corner towards an early fall, most of all the fast one, so the output pfets (dly and dlyb drivers) are widened from 1.2 to 1.35 um to centre the range between fast and slow. The larger complements put twice the gate on the logic's din ports, and the setup margin falls by about 1.4 ps.

| Sizing | typical | slow | fast | ss, 1.71 V, -40 C | Run |
|---|---|---|---|---|---|
| as drawn, 0.42/0.84 complements, 1.2 um output pfets | 1.86 | 4.94 | 4.40 | 11.30 | signoff sim, working tree of 12a250a |
| 0.84/1.68 complements, 1.2 um | 5.38 | 1.25 | 10.22 | 6.76 | copies of the deck with the cell edited |
| 0.84/1.68 complements, 1.4 um | 0.90 | 8.56 | 5.34 | 1.75 | copies of the deck with the cell edited |
| 0.84/1.68 complements, 1.3 um | 2.35 | 5.09 | 7.69 | 2.73 | signoff sim, code_latch as in the row below but 1.3 um |
| 0.84/1.68 complements, 1.35 um (kept) | 0.95 | 6.87 | 6.50 | 0.82 | signoff sim, commit 1667d40 |

The figures are spread_ps (schematic). Each signoff run is `signoff sim signoff/robslip.toml code_latch --corner CORNER`, and the cold one `--corner slow --at temp=-40`. With the kept sizing the setup margin is 487.13 ps at fast and 487.20 to 487.41 ps elsewhere. The latch's own setup time and mismatch were not run.
