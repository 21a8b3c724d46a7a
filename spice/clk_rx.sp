.subckt clk_rx pad ck_out vdd vss

* state nodes for .ic: p1 n1 (ck_out low when p1 is high)

* threshold low-pass
* about 5.3 kohm and 0.4 pF, tau near 2 ns, so ref settles within 20 ns of start-up
xrf pad ref vss sky130_fd_pr__res_high_po w=1 l=15
xcf ref vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* bias
* 24.5 kohm sets 23 uA at typical (20 uA at slow, 27 uA at fast)
* 5.6 uA/um puts |vgs| near 1.2 V (gmid_pfet_01v8_tt.tsv, l 0.5, |vgs| 1.2, 5.59 uA/um)
xrb pbias vss vss sky130_fd_pr__res_high_po w=0.5 l=36
xpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 fingers of the reference at l 0.5, so 430 uA at typical
* the tail sits about 0.6 V lower in vds than the diode, which costs about 6% of the ratio (18.8 at typical, 18.7 to 19.0 over corners)
xpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20 ad=23.2 as=23.2 pd=160.58 ps=160.58

* input pair
* small on purpose: its offset only moves the dc level of oa and ob, which the coupling capacitors remove
* l 0.15 keeps the tail near 1.1 V at a 0.12 V gate, in the pair's own n-well tied to tail
* 215 uA over 16 um is 13 uA/um, |vgs| near 0.92 V, gm/id 6.3, ft 13 GHz (gmid_pfet_01v8_tt.tsv, l 0.15, |vgs| 0.925)
xp1a oa pad tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp1b ob ref tail tail sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 3.0 kohm puts oa near 0.62 V at typical and gives 4.3 times the pair gm of 1.4 mS
xr1a oa vss vss sky130_fd_pr__res_high_po w=2 l=16.5
xr1b ob vss vss sky130_fd_pr__res_high_po w=2 l=16.5

* coupling
* 130 fF against about 15 fF of inverter gate passes 90% of the swing
xcca oa ia sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xccb ob ib sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* self-biased inverters
* each input settles at its own inverter's trip point through 48 kohm, so their threshold mismatch cancels
* the mean of each output follows its input, so vth mismatch still moves its duty cycle by about dvth/vdd
* 3/6 um keep that term near 0.2% rms over the 10 typical samples
* 80 uA each at the trip point (typical)
xnsa ya ia vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsa ya ia vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsb yb ib vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsb yb ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 48 kohm with 145 fF and a loop gain near 7: the coupling settles within 20 ns of start-up
xrfa ya ia vss sky130_fd_pr__res_high_po w=0.35 l=50
xrfb yb ib vss sky130_fd_pr__res_high_po w=0.35 l=50

* phase inverters
* near the 3.36/6.72 cell: 22 and 23 ps into 10 fF at typical, 29 ps at slow (inverter_delay_tt.tsv and inverter_delay_ss.tsv)
xn7p p1 ya vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp7p p1 ya vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn7n n1 yb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp7n n1 yb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled pair
* each side's mean-following error has the opposite sign in clock phase, so the pair averages the two sides out
* 0.84/1.68 um, a quarter of the phase inverters, so it aligns p1 and n1 without holding them
xnxp n1 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpxp n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnxn p1 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpxn p1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* output driver and its twin
* beta ratio 1.5 centres clk_rx_duty: each 0.5 um of pmos moves its duty-cycle error by 0.2 to 0.4% over the corners
* the twin on n1 keeps the load on p1 and n1 equal
xn8p ck_out p1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp8p ck_out p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn8n twin n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp8n twin n1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.58 ps=9.58

* wire estimates
* 20 um, low-pass to pair
cw_ref ref vss 2f
* 50 um across the tail fingers and the pair
cw_tail tail vss 5f
* 30 um, pair to loads and coupling capacitors
cw_oa oa vss 3f
cw_ob ob vss 3f
* 10 um local nets
cw_ia ia vss 1f
cw_ib ib vss 1f
cw_ya ya vss 1f
cw_yb yb vss 1f
cw_p1 p1 vss 1f
cw_n1 n1 vss 1f
cw_twin twin vss 1f
* 50 um route to the deskew line
cw_ck_out ck_out vss 5f
.ends clk_rx
