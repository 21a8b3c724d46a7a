# clk_rx duty cycle at ss and -40 C through signoff

## Failure

`signoff sim signoff/robslip.toml clk_rx_duty --corner slow --at temp=-40` (ss, 1.71 V, 0.475 V, -40 C, res and cap high, schematic) gives duty_error_pct = 2.11 at ckr against the 2% of the row clk_rx_duty. At ck the error is -1.70%. The CI run of commit c0fedb1 (`bash .ci/run`) gives 0.32%, 0.80% and 0.48% at the typical, slow and fast corners, and ff at 105 C with both supplies low gives 0.61%.

With `--samples 10`, in a clean clone of commit c0fedb1, the row clk_rx_duty_mismatch gives -0.22% to 4.30% (mean and 3 sigma) against 2%. The ten samples lie from 0.95% to 2.90%, and five exceed 2%. At ff, 105 C and both supplies low the same row gives -0.51% to 1.59%.

`doc/notes/clk_rx-crossed-corners.md` records +1.80% at the same crossing from `benches/crossed.py`, which wrote its own model header, on commit 22cb515. The deck has since moved to KLU, and the header is now signoff's.

On the working tree of commit 12a250a the same command with `--samples 0` (`--out build/cold/duty_cold`) gives 2.108% at ckr and -2.97% at ck, and the slow corner gives 0.797% and -2.74% (`--corner slow --samples 0 --out build/cold/duty_slow`). The figure at ckr is unchanged since commit c0fedb1. The figure at ck moved with the resized slicer, whose clock inputs load ck and ckb in this deck.

## Cause

The error at ckr is the remainder of two large terms of opposite sign. The phase inverter on the pad's side, together with the cross-coupled pair, makes p1 rise late and adds 5.5% at -40 C (2.7% at 105 C), and the output nor's slow pull-up takes back 3.8% (1.0%). The two grow by nearly the same amount in the cold. The stages ahead of p1 stay within 1% at both temperatures, but they move by 1.4% towards the positive side, which is more than the 1.2% of margin that the slow corner leaves.

### Runs

Copies of the signoff run's deck write the inner nodes of xdut (`build/cold/duty_probe_cold`, ngspice on the run's own header and cells, schematic). The slow copy (`build/cold/duty_probe_slow`) differs in `.temp 105` only, which is the slow corner's deck. Both print the same duty_error_pct as the signoff runs. Each node's error is its high time in the pad's polarity over the deck's eight periods from 25 ns, less half a period. The analog nodes are read at the level where the next stage switches: the pad at its mean, ia and ib at their dc level, and ya and yb at the dc level of ia and ib, which is the trip point of the phase inverters of the same ratio. p1, n1 and ckr are read at vdd/2.

| Node | slow (%) | ss, -40 C (%) |
|---|---|---|
| pad_c | -0.27 | -0.10 |
| ia, ib | -1.18, -0.67 | -0.30, -0.51 |
| ya, yb | -0.94, -0.43 | +0.47, -0.88 |
| p1, n1 | +1.78, -0.94 | +5.94, -1.90 |
| ckr | +0.80 | +2.11 |

The same runs give each stage's delay for the two edges. A stage whose output is slower on the edge that follows the pad's fall lengthens ck_out's high time.

| Stage | Output edge | slow (ps) | ss, -40 C (ps) |
|---|---|---|---|
| pad to ya (pair, coupling, self-biased inverter) | after the pad's rise | 148.1 | 189.8 |
| | after the pad's fall | 141.4 | 195.5 |
| ya to p1 (phase inverter, cross-coupled pair) | p1 falls | 102.8 | 183.4 |
| | p1 rises | 130.1 | 238.1 |
| p1 to ckr (output nor) | ckr rises | 60.0 | 89.8 |
| | ckr falls | 50.1 | 51.5 |

The phase inverter's rise is 54.7 ps slower than its fall at -40 C and 27.3 ps slower at 105 C, which adds 5.5% and 2.7% to ck_out's high time. The nor's rise, through two 8.5 um pfets in series, is 38.3 ps slower than its fall at -40 C and 9.9 ps slower at 105 C, which takes back 3.8% and 1.0%. The front end adds +0.6% and -0.7%, and the pad itself shows -0.1% and -0.3%.

### Mechanism

p1 rises through the phase inverter's 6 um pfet, whose gate is ya. At -40 C ya swings only from 0.32 to 1.20 V in this deck (0.19 to 1.54 V at 105 C), because the self-biased inverters carry 8.7 uA at their trip point against 67 uA (`doc/notes/clk_rx-cold-start.md`). With ya at its low level the pfet has 0.48 V of gate overdrive at -40 C and 0.91 V at 105 C (thresholds of 0.91 and 0.61 V in the operating points of that note). Until n1 falls, the cross-coupled nmos xnxn (0.84 um) holds p1 low with n1's full swing on its gate, 0.87 V of overdrive at -40 C and 0.98 V at 105 C, and n1 comes from the ref side of the pair, which lags, so that yb crosses 45 ps after ya at -40 C and 34 ps after it at 105 C. The pair is a quarter of the phase inverters in width, but at -40 C it is driven much harder than they are.

A copy of the cold deck with the drains of the cross-coupled pair cut loose, its gates kept as load on p1 and n1 (`build/cold/duty_uncoupled_cold`), gives 0.73% at ckr. There the phase inverter's rise and fall take 179.4 and 144.6 ps, 3.5% of the period apart instead of 5.5%, and the nor takes back 3.1%. Without the pair n1 shows -4.58%, so the two sides disagree by 8.5% and the pair's averaging, which the design relies on for mismatch, is gone. This copy is a diagnosis, not a fix.

### What the cold end changes

The nor's fall, through a 3 um nmos with the full swing of p1 on its gate, hardly moves (50.1 to 51.5 ps), while its series pfets slow from 60.0 to 89.8 ps. From 105 C to -40 C the phase inverter adds 2.75% more and the nor takes back 2.85% more, so these two changes cancel within 0.1%. The move of ckr from 0.80% to 2.11% comes from the stages ahead of p1, read at the trip points above: the pair and coupling (pad to ia) move by +0.7%, the self-biased inverter (ia to ya) by +0.5% and the pad by +0.2%. The error at -40 C is thus the small remainder of two large terms of opposite sign, +5.5% at the phase inverter and -3.8% at the nor, each two to four times its value at 105 C. The slow corner leaves 1.2% of margin, and the shift of 1.4% ahead of p1, less the 0.1% of the phase inverter and nor together, uses it up.

The mismatch samples were not rerun. Their sigma of 0.75% at this crossing (from the mean and 3 sigma above) is three times the 0.235% of typical (`doc/notes/clk_rx-idle-rest.md`), which fits the same low swing at ya, since every millivolt of offset at ya's trip point moves the crossing further when ya's edges are slow. This was not checked by simulation.

## Fix

The self-biased inverters now use low-threshold devices (nfet_01v8_lvt 3/0.15 um, pfet_01v8_lvt 6/0.35 um), which carry 83 uA at their trip point at this crossing against 8.2 uA (doc/notes/clk_rx-cold-start.md gives the bias and the changes to ref, the feedback resistors and the holds that came with it). In the cold idle deck's running clock ya then swings from 0.07 to 1.64 V, against 0.32 to 1.21 V, so the phase inverter on the pad's side gets most of the supply as gate drive. The stage delays were not measured again. The phase inverters, the pair and the output nor keep their regular devices and sizes.

The attempts, in copies of `signoff sim signoff/robslip.toml clk_rx_duty --corner CORNER --samples 0` (schematic, clock block extracted) with `--at temp=-40` for the crossing, the sizings on commit 12a250a and the device changes on commit 9605477, each figure the duty-cycle error at ckr and at ck:

| clk_rx | typical (%) | fast (%) | slow (%) | ss, 1.71 V, -40 C (%) |
|---|---|---|---|---|
| as drawn | 0.32, -2.39 | 0.49, -1.11 | 0.80, -2.74 | 2.11, -2.98 |
| nor's series pfets at 8 um | not run | not run | 0.54, -3.13 | 1.82, -3.41 |
| cross-coupled pair at half width, 0.42/0.84 um | -0.04, -2.72 | 0.08, -1.48 | 0.38, -3.16 | 1.30, -3.70 |
| lvt self-biased and phase inverters, pfets at 6/0.35 um | 0.72, -1.95 | 0.33, -1.24 | 1.52, -1.91 | 0.47, -4.80 |
| lvt self-biased inverters | 0.85, -1.67 | 0.93, -0.46 | 0.91, -2.63 | 1.01, -4.28 |
| lvt self-biased inverters, 0.2 pF ref, 94 kohm feedback, 1.5 um holds (kept, commit 78f0061) | 0.80, -1.67 | 0.87, -0.57 | 1.00, -2.55 | 0.98, -4.35 |

The narrower nor and the half-width pair moved the nominal figure but left the swing at ya, and with it the mismatch, as it was. lvt phase inverters centred the crossing best but raised slow to 1.52%, which was not analysed further. With lvt only in the self-biased inverters the error is near 0.9% at every corner and the crossing. At the crossing the deskew line and clk_buf take about 5.1 to 5.3% from the duty cycle between ckr and ck in every copy, so ck moves further from 50% as ckr comes down (`clock_duty` in signoff/pending).

## Results

Schematic, clock block extracted, on commit 78f0061. `signoff sim signoff/robslip.toml clk_rx_duty --corner typical --samples 10` gives a nominal 0.80% at ckr, and over the 10 mismatch samples a mean of 0.72% and a sigma of 0.22%, so the mean less and plus 3 sigma are 0.06% and 1.39% against the 2% of clk_rx_duty_mismatch (-0.40% and 0.95% before, sigma 0.86% at ck then and 1.07% now). `signoff sim signoff/robslip.toml clk_rx_duty --corner slow --at temp=-40 --samples 10` gives 0.98% nominal and 0.20% to 1.63% at 3 sigma (sigma 0.24%, against 0.75% before, and 1.76% at ck). The slow and fast corners give 0.998% and 0.87% (`--corner slow --samples 0`, `--corner fast --samples 0`). Both rows hold at every corner and at the crossing, with 0.37% of margin left under mismatch at the crossing.

The sigma at the crossing has come down to that of typical (0.24% against 0.22%). The error of about 0.9% at ckr is common to every corner and was left, because moving it down moves ck (-0.57% to -4.35% over the corners and the crossing) further from 50%.

clk_rx's power from its own supply in the same decks (clock running, squelch open) is 2.47, 2.11, 3.04 and 1.54 mW before the change (commit 9605477, typical, slow, fast and the crossing) and 2.79, 2.28, 3.66 and 1.70 mW after it. By the operating points of doc/notes/clk_rx-cold-start.md the two self-biased inverters draw 0.24 mA more at typical. The delay from the pad to ckr moved from 238, 311, 172 and 463 ps to 232, 310, 169 and 300 ps.
