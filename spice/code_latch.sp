.subckt code_latch word_clk din0 din1 din2 din3 din4 din5 din6 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss

* local clock
* three stages, so the latches are open while word_clk is low, and word_clk sees one min gate
xn_c1 c1 word_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_c1 c1 word_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_c2 c2 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_c2 c2 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* ck carries 14 latch clock pins (about 3.5 fF each) and 18 fF of wire, about 70 fF.
* 2/4 gives about 140 ps at ss (inverter_delay_ss.tsv, wn 1.68, 50 and 100 fF), shared by every latch
xn_ck ck c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_ck ck c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input complements
* 0.84/1.68: latch b opens on a rising dinb through its pmos, and a minimum inverter let dinb sag to
* 1.39 V at ss, 1.71 V and -40 C, which held dly's fall 13 ps behind its rise there
xn_i0 dinb0 din0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_i0 dinb0 din0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_i1 dinb1 din1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_i1 dinb1 din1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_i2 dinb2 din2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_i2 dinb2 din2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_i3 dinb3 din3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_i3 dinb3 din3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_i4 dinb4 din4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_i4 dinb4 din4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_i5 dinb5 din5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_i5 dinb5 din5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn_i6 dinb6 din6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_i6 dinb6 din6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* latch pairs, all on ck
* a latch opens on a falling node through its gate's nmos at once, but on a rising node only once
* its own ckn has fallen. each bit takes a pair of latches on the bit and its complement, coupled
* at q and at the outputs, so every edge at dly sees one fast and one slow opening
xa0 din0 ck qa0 qba0 vdd vss dlatch
xb0 dinb0 ck qb0 qbb0 vdd vss dlatch
xa1 din1 ck qa1 qba1 vdd vss dlatch
xb1 dinb1 ck qb1 qbb1 vdd vss dlatch
xa2 din2 ck qa2 qba2 vdd vss dlatch
xb2 dinb2 ck qb2 qbb2 vdd vss dlatch
xa3 din3 ck qa3 qba3 vdd vss dlatch
xb3 dinb3 ck qb3 qbb3 vdd vss dlatch
xa4 din4 ck qa4 qba4 vdd vss dlatch
xb4 dinb4 ck qb4 qbb4 vdd vss dlatch
xa5 din5 ck qa5 qba5 vdd vss dlatch
xb5 dinb5 ck qb5 qbb5 vdd vss dlatch
xa6 din6 ck qa6 qba6 vdd vss dlatch
xb6 dinb6 ck qb6 qbb6 vdd vss dlatch

* q couplers
* half the latch's q buffer, so the pair's edges are pulled together without a fight
xn_qx0 qa0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qx0 qa0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qy0 qb0 qa0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qy0 qb0 qa0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qx1 qa1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qx1 qa1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qy1 qb1 qa1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qy1 qb1 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qx2 qa2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qx2 qa2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qy2 qb2 qa2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qy2 qb2 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qx3 qa3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qx3 qa3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qy3 qb3 qa3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qy3 qb3 qa3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qx4 qa4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qx4 qa4 qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qy4 qb4 qa4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qy4 qb4 qa4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qx5 qa5 qb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qx5 qa5 qb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qy5 qb5 qa5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qy5 qb5 qa5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qx6 qa6 qb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qx6 qa6 qb6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_qy6 qb6 qa6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_qy6 qb6 qa6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output drivers and their complements
* sized for the line's dly6 input (1.35/2.7, about 6 fF) and 1 fF of wire on every output.
* the low p/n of 1.35/0.84 centres rise against fall at the line between fast and slow (code_latch
* bench). with these complements 1.2 left the fall 10 ps early at fast and 1.4 left it 9 ps late at slow
xn_o0 dly0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_o0 dly0 qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_ob0 dlyb0 qa0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_ob0 dlyb0 qa0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_o1 dly1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_o1 dly1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_ob1 dlyb1 qa1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_ob1 dlyb1 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_o2 dly2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_o2 dly2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_ob2 dlyb2 qa2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_ob2 dlyb2 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_o3 dly3 qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_o3 dly3 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_ob3 dlyb3 qa3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_ob3 dlyb3 qa3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_o4 dly4 qb4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_o4 dly4 qb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_ob4 dlyb4 qa4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_ob4 dlyb4 qa4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_o5 dly5 qb5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_o5 dly5 qb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_ob5 dlyb5 qa5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_ob5 dlyb5 qa5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_o6 dly6 qb6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_o6 dly6 qb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xn_ob6 dlyb6 qa6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp_ob6 dlyb6 qa6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28

* output couplers
* weaker than the drivers they join
xn_ox0 dly0 dlyb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ox0 dly0 dlyb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_oy0 dlyb0 dly0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_oy0 dlyb0 dly0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ox1 dly1 dlyb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ox1 dly1 dlyb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_oy1 dlyb1 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_oy1 dlyb1 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ox2 dly2 dlyb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ox2 dly2 dlyb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_oy2 dlyb2 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_oy2 dlyb2 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ox3 dly3 dlyb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ox3 dly3 dlyb3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_oy3 dlyb3 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_oy3 dlyb3 dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ox4 dly4 dlyb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ox4 dly4 dlyb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_oy4 dlyb4 dly4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_oy4 dlyb4 dly4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ox5 dly5 dlyb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ox5 dly5 dlyb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_oy5 dlyb5 dly5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_oy5 dlyb5 dly5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_ox6 dly6 dlyb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_ox6 dly6 dlyb6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn_oy6 dlyb6 dly6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_oy6 dlyb6 dly6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load fill
* each dummy adds the gates that bit i lacks against dly6, so the seven outputs have one load.
* dly5 lacks 0.4/0.8, below the narrowest nfet, so it takes 0.42/0.84 and 1% more load
xn_f0 fill0 dly0 vss vss sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xp_f0 fill0 dly0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.86 l=0.15 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
xn_f1 fill1 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.93 l=0.15 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44
xp_f1 fill1 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.86 l=0.15 nf=1 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
xn_f2 fill2 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp_f2 fill2 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_f3 fill3 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xp_f3 fill3 dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn_f4 fill4 dly4 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp_f4 fill4 dly4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn_f5 fill5 dly5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_f5 fill5 dly5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complement loads, each a copy of the line's dly6 input
xn_r0 rep0 dlyb0 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_r0 rep0 dlyb0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn_r1 rep1 dlyb1 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_r1 rep1 dlyb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn_r2 rep2 dlyb2 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_r2 rep2 dlyb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn_r3 rep3 dlyb3 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_r3 rep3 dlyb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn_r4 rep4 dlyb4 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_r4 rep4 dlyb4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn_r5 rep5 dlyb5 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_r5 rep5 dlyb5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn_r6 rep6 dlyb6 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_r6 rep6 dlyb6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

* wire, clock along the 14 latches (180 um)
cw_c1 c1 vss 0.5f
cw_c2 c2 vss 0.5f
cw_ck ck vss 18f
cw_word_clk word_clk vss 0.5f

* wire, 5 um pins to the latches
cw_din0 din0 vss 0.5f
cw_din1 din1 vss 0.5f
cw_din2 din2 vss 0.5f
cw_din3 din3 vss 0.5f
cw_din4 din4 vss 0.5f
cw_din5 din5 vss 0.5f
cw_din6 din6 vss 0.5f
cw_dinb0 dinb0 vss 0.5f
cw_dinb1 dinb1 vss 0.5f
cw_dinb2 dinb2 vss 0.5f
cw_dinb3 dinb3 vss 0.5f
cw_dinb4 dinb4 vss 0.5f
cw_dinb5 dinb5 vss 0.5f
cw_dinb6 dinb6 vss 0.5f

* wire, 5 um between a pair
cw_qa0 qa0 vss 0.5f
cw_qb0 qb0 vss 0.5f
cw_qa1 qa1 vss 0.5f
cw_qb1 qb1 vss 0.5f
cw_qa2 qa2 vss 0.5f
cw_qb2 qb2 vss 0.5f
cw_qa3 qa3 vss 0.5f
cw_qb3 qb3 vss 0.5f
cw_qa4 qa4 vss 0.5f
cw_qb4 qb4 vss 0.5f
cw_qa5 qa5 vss 0.5f
cw_qb5 qb5 vss 0.5f
cw_qa6 qa6 vss 0.5f
cw_qb6 qb6 vss 0.5f

* wire, 10 um to the line's code drivers and to the complement loads
cw_dly0 dly0 vss 1f
cw_dly1 dly1 vss 1f
cw_dly2 dly2 vss 1f
cw_dly3 dly3 vss 1f
cw_dly4 dly4 vss 1f
cw_dly5 dly5 vss 1f
cw_dly6 dly6 vss 1f
cw_dlyb0 dlyb0 vss 1f
cw_dlyb1 dlyb1 vss 1f
cw_dlyb2 dlyb2 vss 1f
cw_dlyb3 dlyb3 vss 1f
cw_dlyb4 dlyb4 vss 1f
cw_dlyb5 dlyb5 vss 1f
cw_dlyb6 dlyb6 vss 1f

* wire, 3 um stubs
cw_fill0 fill0 vss 0.3f
cw_fill1 fill1 vss 0.3f
cw_fill2 fill2 vss 0.3f
cw_fill3 fill3 vss 0.3f
cw_fill4 fill4 vss 0.3f
cw_fill5 fill5 vss 0.3f
cw_rep0 rep0 vss 0.3f
cw_rep1 rep1 vss 0.3f
cw_rep2 rep2 vss 0.3f
cw_rep3 rep3 vss 0.3f
cw_rep4 rep4 vss 0.3f
cw_rep5 rep5 vss 0.3f
cw_rep6 rep6 vss 0.3f

.ends code_latch
