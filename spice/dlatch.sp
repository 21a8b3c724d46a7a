.subckt dlatch d ck q qb vdd vss

* local clock, min n with 2x p: 2 fF of gates in 31 ps at tt (inverter_delay_tt.tsv, wn 0.42, 2 fF)
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input gate, open while ck high
* 1.5x min: n1 carries about 5 fF of gates and wire, 42 ps at ss (tgate_delay_ss.tsv, nearest wn 0.84, 5 fF)
xtg_n d ck n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xtg_p d ckn n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* storage inverter, 1.5x min: drives the q buffer and feedback, about 5 fF in 43 ps at ss (inverter_delay_ss.tsv, nearest wn 0.84, 5 fF)
xst_p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xst_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* clocked feedback, on while ck low, min size: holds only
xfb_p1 fbp n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_p2 n1 ck fbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_n2 n1 ckn fbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_n1 fbn n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* q buffer, 0.84/1.68 for 15 fF: 82 ps at tt and 97 ps at ss on the 20 fF entry (inverter_delay_tt.tsv and inverter_delay_ss.tsv, wn 0.84)
xq_p q n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq_n q n2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* qb buffer, min size because n1 loads the d pin while transparent
xqb_p qb n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb_n qb n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire, 10 um local nets
cw_ckn ckn vss 1f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f

* wire, 3 um inside the stacks
cw_fbp fbp vss 0.3f
cw_fbn fbn vss 0.3f

* wire, 15 um to the cell edge
cw_q q vss 1.5f
cw_qb qb vss 1.5f

.ends dlatch
