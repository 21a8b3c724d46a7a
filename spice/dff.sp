.subckt dff d ck q qb vdd vss

* local clocks
* 1.5x min: ckn carries 7 fF (ckp input, gates and wire) and ckp 5 fF of gates, 43 ps at ss (inverter_delay_ss.tsv, nearest wn 0.84, 5 fF)
xckn_p ckn ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xckn_n ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xckp_p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xckp_n ckp ckn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* master gate, open while ck low
* 1.5x min: m1 carries about 5 fF of gates and wire, 42 ps at ss (tgate_delay_ss.tsv, nearest wn 0.84, 5 fF)
xmg_n d ckn m1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmg_p d ckp m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master storage, 1.5x min: m2 drives the slave node through its gate
xms_p m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xms_n m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* master feedback, on while ck high, min size: holds only
xmf_p1 mfp m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf_p2 m1 ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf_n2 m1 ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf_n1 mfn m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave gate, open while ck high, sized as the master gate
xsg_n m2 ckp s1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xsg_p m2 ckn s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slave storage, min size: s2 feeds only qb and the feedback
xss_p s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xss_n s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave feedback, on while ck low, min size: holds only
xsf_p1 sfp s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf_p2 s1 ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf_n2 s1 ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf_n1 sfn s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output buffers, 0.84/1.68 for 15 fF: 82 ps at tt and 97 ps at ss on the 20 fF entry (inverter_delay_tt.tsv and inverter_delay_ss.tsv, wn 0.84)
xq_p q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xq_n q s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb_p qb s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xqb_n qb s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire, 15 um clock nets across the cell
cw_ckn ckn vss 1.5f
cw_ckp ckp vss 1.5f

* wire, 10 um local nets
cw_m1 m1 vss 1f
cw_m2 m2 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 1f

* wire, 3 um inside the stacks
cw_mfp mfp vss 0.3f
cw_mfn mfn vss 0.3f
cw_sfp sfp vss 0.3f
cw_sfn sfn vss 0.3f

* wire, 15 um to the cell edge
cw_q q vss 1.5f
cw_qb qb vss 1.5f

.ends dff
