.subckt sr_latch s r q qb vdd vss

* input inverters
* lvt nmos and a weak pmos put the trip point low, so sb and rb fall early in the strongarm's rising edge
* their slow rise in reset is harmless because both high is hold
xms_p sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms_n sb s vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr_p rb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr_n rb r vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand for q
* 3 um pull-ups: odd drives the tree's first stage directly, and its rise is the slowest decision
xmq_p1 q sb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq_n1 q sb nq vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmq_n2 nq qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* nand for qb
xmb_p1 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmb_n1 qb rb nqb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmb_n2 nqb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset assist
* r pulls q low directly and s pulls qb low, so q falls in one stage instead of waiting for qb
* 2 um overrides the 3 um nand pmos that holds the old state, and saved about 70 ps at slow with 2 um pull-ups
xmq_a q r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb_a qb s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
* 10 um local nets
cw_sb sb vss 1f
cw_rb rb vss 1f
* 5 um inside the stacks
cw_nq nq vss 0.5f
cw_nqb nqb vss 0.5f
* 20 um to the next stage
cw_q q vss 2f
cw_qb qb vss 2f

.ends sr_latch
