.subckt div2 ck ckb q qb vdd vss

* state nodes for .ic: m mb s sb (consistent with ck low when m = s and mb = sb)

* master, open while ck low
* ck and ckb come straight from clk_buf. local phase inverters would each drive 14 fF of drawn wire
* and added about 190 ps from ck to ck2s at ss.
* 0.84 um tg: 23 to 42 ps into 2 to 5 fF at ss (tgate_delay_ss.tsv, wn 0.84, 2 and 5 fF).
* the pmos is 3.36 um so that ck carries the same 11.8 um of gate as ckb beside the slave's wider pmos
xtgm1_n sob ckb m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgm1_p sob ck m vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xtgm2_n so ckb mb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgm2_p so ck mb vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* min keepers, overwritten from both sides at once
xkma_p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkma_n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmb_p m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmb_n m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.52/5.04 drivers: each charges the slave node through the slave tg, 11 fF of drawn wire and 13 fF
* of gates (extracted), where 1.26/2.52 left s rising 130 ps after ck at tt
xbma_p mo m vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xbma_n mo m vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xbmb_p mob mb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xbmb_n mob mb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* slave, open while ck high
* 2.52 um nmos for the same 24 fF, so s and sb settle about 100 ps after ck at tt (skip.sp, extracted).
* the rising slave node passes through the pmos alone, so it is twice as wide. at 2.52 um the rising
* node came 52 ps after the falling one at ss, 1.71 V and -40 C against 33 ps at slow, more than the
* output inverters could take back; 5.04 um gives 35 and 19 ps
xtgs1_n mo ck s vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xtgs1_p mo ckb s vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xtgs2_n mob ck sb vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xtgs2_p mob ckb sb vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xksa_p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xksa_n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xksb_p s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xksb_n s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.84/1.68: feed back into the master tg only, 43 ps at ss (inverter_delay_ss.tsv, wn 0.84, 5 fF)
xbsa_p so s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbsa_n so s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbsb_p sob sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbsb_n sob sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs
* p/n of 5.04/3.8, well under the mobility ratio, on purpose. The slave node that falls leads the
* other by 19 to 35 ps, and the low trip point lets q and qb cross within 6 ps at the skip_sel inputs
* at the locked corners and at ss, 1.71 V and -40 C (skip.sp, extracted). About 4 um of nmos for
* ck2, which carries 5 fF of drawn wire in skip_sel, 4 fF between the cells and 7 um of gates.
xoutq_p q sb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xoutq_n q sb vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18
xoutqb_p qb s vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
xoutqb_n qb s vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18

.ends div2
