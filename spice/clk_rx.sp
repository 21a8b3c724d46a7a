.subckt clk_rx pad ck_out vdd vss

* threshold low-pass
* about 5.3 kohm and 0.39 pF, tau near 2 ns, so the threshold settles within 20 ns of start-up
xrf pad ref vss sky130_fd_pr__res_high_po w=1 l=15
xcf ref vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bias
* about 30 uA at typical, mirrored 10x into the tail
* 30 uA in the 1 um diode puts |vgs| near 1.1 V (gmid_pfet_01v8_tt.tsv, l 0.15, |vgs| 1.1, 31.5 uA/um)
xrb pbias vss vss sky130_fd_pr__res_high_po w=0.5 l=45
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* input pair
* the pair sits in its own n-well tied to tail, because with the bulk at vdd a 0.36 um pfet_01v8 needs over 1.2 V of vsg
* wl 14.4 um2 gives 1.3 mV sigma of offset with a_vt 5 mV um, 4 mV at 3 sigma
* 125 uA over 40 um is 3.1 uA/um, gm/id 9.8 at |vgs| 1.025 (gmid_pfet_01v8_tt.tsv, l 0.3, 3.23 uA/um)
xp1 da pad tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.36 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xp2 db ref tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.36 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xn1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn2 db db vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* current comparators
* one per phase: each rises through the pmos mirror and falls directly, and the inverters below average the two
xn3p cp db vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp5p cp cp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xp6p ampp cp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xn4p ampp da vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3n cn da vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp5n cn cn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xp6n ampn cn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xn4n ampn db vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* phase-matched inverters
xn7p p1 ampp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7p p1 ampp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn7n n1 ampn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp7n n1 ampn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxp n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpxp n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnxn p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpxn p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver and its twin
* beta ratio 3.7 on purpose: the pad falling edge reaches p1 about 15 ps sooner than the rising one, so ck_out rises early and falls late by that much
* the twin on n1 keeps the load on p1 and n1 equal
xn8p ck_out p1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp8p ck_out p1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16
xn8n twin n1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp8n twin n1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16

* wire estimates
* 20 um, low-pass to pair
cw_ref ref vss 2f
cw_pbias pbias vss 1f
* 30 um across the pair
cw_tail tail vss 3f
* 20 um, pair to loads and comparators
cw_da da vss 2f
cw_db db vss 2f
* 10 um local nets
cw_cp cp vss 1f
cw_cn cn vss 1f
cw_ampp ampp vss 1f
cw_ampn ampn vss 1f
cw_p1 p1 vss 1f
cw_n1 n1 vss 1f
cw_twin twin vss 1f
* 50 um route to the deskew line
cw_ck_out ck_out vss 5f
.ends clk_rx
