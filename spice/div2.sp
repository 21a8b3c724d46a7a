.subckt div2 ck q qb vdd vss

* state nodes for .ic: m mb s sb (consistent with ck low when m = s and mb = sb)

* clock phases
* 1/2 um: about 8 fF of tg gates and the next inverter, 61 ps at ss (inverter_delay_ss.tsv, nearest wn 0.84, 10 fF) and 40 ps at wn 1.68
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master, open while ck low
* 0.84 um tg: 23 to 42 ps into 2 to 5 fF at ss (tgate_delay_ss.tsv, wn 0.84, 2 and 5 fF)
xtgm1_n sob ckn m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgm1_p sob ckp m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgm2_n so ckn mb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtgm2_p so ckp mb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* min keepers, overwritten from both sides at once
xkma_p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkma_n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmb_p m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmb_n m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.26/2.52 drivers: each charges the slave node and its 4 um output gate through the slave tg, about 10 fF,
* midway between 61 ps with wn 0.84 and 40 ps with wn 1.68 at ss (inverter_delay_ss.tsv, 10 fF)
xbma_p mo m vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xbma_n mo m vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xbmb_p mob mb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xbmb_n mob mb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* slave, open while ck high
* 1.26 um tg: s carries about 10 fF, 64 to 72 ps with 0.84 um against 35 to 39 ps with 1.68 um at ss (tgate_delay_ss.tsv, 10 fF)
xtgs1_n mo ckp s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtgs1_p mo ckn s vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtgs2_n mob ckp sb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtgs2_p mob ckn sb vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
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
* wn = wp on purpose. The slave node falls about 25 ps before the other rises, and the low trip point
* lets q and qb cross within 4 ps at the skip_sel load (div2_check). At 40 fF the skew grows to about 45 ps.
xoutq_p q sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutq_n q sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutqb_p qb s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutqb_n qb s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates, local nets 5 to 15 um, outputs about 20 um to skip_sel
cw_ckn ckn vss 1.5f
cw_ckp ckp vss 1.5f
cw_m m vss 0.8f
cw_mb mb vss 0.8f
cw_mo mo vss 1f
cw_mob mob vss 1f
cw_s s vss 1f
cw_sb sb vss 1f
cw_so so vss 1f
cw_sob sob vss 1f
cw_q q vss 2f
cw_qb qb vss 2f

.ends div2
