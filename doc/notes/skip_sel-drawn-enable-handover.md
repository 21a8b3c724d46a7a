# skip_sel enable handover on the drawn cell

## Failure

The first extracted skip_sel slipped 6 UI instead of 2 UI at every rising skp at slow and typical, and at some of them at fast (`signoff sim signoff/clock.toml skip`, extracted, with min flops and 0.84/1.68 um clock inverters as in the schematic). The falling skp toggles slipped 2 UI.

## Cause

When sk rises, ena clears at a falling edge of ck2, and enb must be set by the falling edge of ck2b 1 ns later. The path is c2n and c2p, the slave tg of the ena flop, its output inverter, the enb nor and the master tg of the enb flop. The schematic carried 0.5 to 1.5 fF of estimated wire on those nets. The drawn cell carries 31 fF on c2n and c2p, which run past three flops, 12 to 13 fF on ena and enb_d, which cross the mirror line, and about 7.6 fF on each flop's inner nodes (extracted). At slow the path took 1.48 ns from the ck2 fall to enb_d (c2n 193 ps, c2p 290 ps, slave node 213 ps, ena 405 ps, nor 384 ps), so enb missed its edge and set one ck2 period later, which stretched the low phase of ck2s by another 2 ns.

After the first resize the master node of the enb flop still rose too slowly through its 0.42 um tg (1.2 V when the master closed at slow), so the feedback tg pulled it back and enb was again set one period late.

## Fix

The cell was drawn again with each enable flop's output at its inner end, next to the clock gates and nors, and the path was resized for the drawn loads: c2n and c2bn 1.26/2.52 um, c2p and c2bp 2.52/5.04 um, the enable nors with 3.36 um pmos stacks over 1.68 um nmos, the enable flops' output inverters 1.68/3.36 um, their slave tgs 0.84 um and their master tgs 1.26 um. That passed at the three locked corners.

At the ss, 1.71 V, -40 C crossing (`benches/crossed.py --deck skip`, extracted) the rising skp still slipped 6 UI. c2n and c2p ran past the synchroniser as well as the enable flop, 31 fF of wire, and the enable flop's master loop (min im and fm, about 7 fF on each node) settled too late. The synchroniser now has its own phases c2sn and c2sp, made from c2p by two 0.84/1.68 um inverters, which takes c2n and c2p to 54 um of track each. The falling skp then slipped 6 UI instead, since the ena flop now closed earlier after ck2 fell, so the master loops were sized as well: master tgs 1.68 um, slave tgs 1.26 um, im 0.84/1.68 um and fm 0.42/0.84 um. The synchroniser stays min size, since sk has a whole ck2 period to reach the nors.

| Run | slip_ui | min_pulse_ns | ck2_skew_ps |
|---|---|---|---|
| typical | 1.9999 to 2.0007 | 0.996 | 6.78 |
| slow | 1.9996 to 2.0005 | 0.992 | 3.50 |
| fast | 1.9995 to 2.0005 | 0.992 | 1.48 |
| ss, 1.71 V, -40 C | 2.001 | 0.983 | 14.15 |

The first three rows are from the skip deck of the CI run on commit 7260427 (`signoff run signoff/clock.toml`, extracted), the last from `benches/crossed.py --only ss_cold --deck skip` on commit 6975992 (extracted). The crossing skew at the cold crossing is above the 10 ps of the clock block's row and is listed in `signoff/pending` as clock_crossed.
