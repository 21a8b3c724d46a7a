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

Open. The nominal figure can be brought back with a sizing inside clk_rx. The mismatch row at this crossing cannot be met by a sizing.

Two sizings move the nominal figure, each tried in copies of the decks (schematic). The narrower nor was run at the slow corner and this crossing only, the halved pair also at typical and fast (copies of `signoff sim signoff/robslip.toml clk_rx_duty --corner CORNER --samples 0 --out build/cold/duty_CORNER`).

| Copy | ckr, typical (%) | ckr, fast (%) | ckr, slow (%) | ckr, ss, -40 C (%) |
|---|---|---|---|---|
| as drawn (`duty_CORNER`, `duty_probe_CORNER`) | 0.32 | 0.49 | 0.80 | 2.11 |
| nor's series pfets at 8 um (`duty_nor8_CORNER`) | not run | not run | 0.54 | 1.82 |
| cross-coupled pair at half width, 0.42/0.84 um (`duty_halfx_CORNER`) | -0.04 | 0.08 | 0.38 | 1.30 |

| Copy | ck, typical (%) | ck, fast (%) | ck, slow (%) | ck, ss, -40 C (%) |
|---|---|---|---|---|
| as drawn | -2.39 | -1.11 | -2.74 | -2.97 |
| nor's series pfets at 8 um | not run | not run | -3.13 | -3.41 |
| cross-coupled pair at half width | -2.72 | -1.48 | -3.16 | -3.70 |

The narrower nor leaves 0.18% of margin at -40 C and moves ck further from 50%, as the cell's own note on 8 um found at the locked corners. Halving the cross-coupled pair shrinks the largest term and centres ckr better at every corner run, with 0.7% of margin at -40 C. It moves ck by 0.3 to 0.7% further from 50%, and the pair is there to average the mean-following errors of the two sides under mismatch, while the disagreement of p1 and n1 stays at 7.5% at -40 C. Either change must be run with clk_rx_duty and clk_rx_duty_mismatch at the three locked corners and both die crossings, and with clk_rx_idle, whose gate latch and twin load p1 and n1.

The mismatch row needs more than centring. With a sigma of 0.75%, 3 sigma alone is 2.26%, so even a mean of zero misses the 2% at this crossing. The sigma must fall, which points at the swing at ya and yb and therefore at the current of the self-biased inverters in the cold, the same cause as the slow start (`doc/notes/clk_rx-cold-start.md`). That is a change of device type or bias, not a sizing.
