.subckt clk_rx pad ck_out present vdd vss

* state nodes for .ic: p1 n1 hold_up hold_down enable disable (running: ck_out low when p1 is high, the squelch open)

* threshold low-pass
* about 5.3 kohm and 0.2 pF, tau near 1.1 ns
* the core follows ref as it settles from an idle level, so 0.4 pF held the start at ss, 1.71 V, -40 C to 6.8 periods
xrf pad ref vss sky130_fd_pr__res_high_po w=1 l=15
xcf ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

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
* each input settles at its own inverter's trip point through the feedback resistor, so their threshold mismatch cancels
* the mean of each output follows its input, so vth mismatch still moves its duty cycle by about dvth/vdd
* lvt, because the regular thresholds add up to the whole supply at ss, 1.71 V, -40 C, where 3/6 um carried 8 uA
* 200 uA each at the trip point at typical, 83 uA at ss, 1.71 V, -40 C, 311 uA at fast
* the pfet at l 0.35, the shortest that the kit models for pfet_01v8_lvt
xnsa ya ia vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsa ya ia vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsb yb ib vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpsb yb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 94 kohm, twice the 48 kohm of the regular inverters, to keep the recentring after a stop as slow as their loop made it
* with 48 kohm p1 drifted across mid-rail 2.2 ns after a stop low at ss, 1.71 V, -40 C, before present fell
xrfa ya ia vss sky130_fd_pr__res_high_po w=0.35 l=100
xrfb yb ib vss sky130_fd_pr__res_high_po w=0.35 l=100

* phase inverters
* near the 3.36/6.72 cell: 22 and 23 ps into 10 fF at typical, 29 ps at slow (inverter_delay_tt.tsv and inverter_delay_ss.tsv)
* regular devices: lvt here as well moved clk_rx_duty to 1.5% at slow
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

* squelch levels
* pad_up is the pad lifted by a 1.57/60.4 kohm divider from vdd, 45 mV with the pad low at typical
* mean_up is the pad's mean lifted by a 5.5/198 kohm divider, 45 mV at the mean of a running clock
* both levels are resistor ratios, so they follow vdd and not the sheet corner
* the two dividers draw 38 uA into the pad, under 1 mV on its 25 ohm
xrsa pad pad_up vss sky130_fd_pr__res_high_po w=1 l=3
xrsb pad_up vdd vss sky130_fd_pr__res_high_po w=1 l=184
* both means through 5.5 kohm and 0.2 pF, tau near 1.1 ns, so either idle level gives way to a clock's mean within two periods
* with 0.4 pF a start from the driver's high level took two periods more at typical
xrma pad mean vss sky130_fd_pr__res_high_po w=1 l=15
xcma mean vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrmb pad mean_up vss sky130_fd_pr__res_high_po w=1 l=15
xrmc mean_up vdd vss sky130_fd_pr__res_high_po w=0.35 l=212
xcmb mean_up vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* squelch comparators
* out_up rises while pad is above mean_up, out_down while pad_up is below mean, so a clock drives both and a step of the idle level only one
* 280 uA tails, twelve times the bias diode: with 92 uA the comparator outputs reached only 0.3 to 0.8 V and a start took 12 periods at typical
* 16/0.3 um pairs at 8.6 uA/um, above |vgs| 1.05 V (gmid_pfet_01v8_tt.tsv, l 0.3, 4.1 uA/um at 1.05 V)
* lvt mirrors of 4/0.5 um, so the pair keeps its vds with the pad at 0 V: a regular 2/0.5 um mirror needed 0.93 V at slow and left the pair 0.09 V
xptu tail_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpua mir_up pad tail_up tail_up sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpub out_up mean_up tail_up tail_up sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnua mir_up mir_up vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnub out_up mir_up vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptd tail_down pbias vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpda mir_down mean tail_down tail_down sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdb out_down pad_up tail_down tail_down sky130_fd_pr__pfet_01v8 w=16 l=0.3 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnda mir_down mir_down vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndb out_down mir_down vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* squelch hold
* lvt pumps, so a comparator pulse that reaches 0.5 V already empties its hold node
* 7 uA into about 10 fF, so present falls 1.6 ns after a clock stops at typical (2.1 ns slow, 1.1 ns fast)
* at ss, 1.71 V, -40 C present falls at 2.4 ns and p1 drifts across mid-rail at 2.5 ns, the closest race
* 1.5 um MIM squares: with 2 um squares present fell 3.0 ns after a stop at ss, 1.71 V, -40 C, after p1 had drifted
* a running clock lifts a hold by at most 0.50 V between pulses (fast, 0.36 V typical), under the 0.9 V at which present falls
xnhu hold_up out_up vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphu hold_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xchu hold_up vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
xnhd hold_down out_down vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphd hold_down pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xchd hold_down vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* clock seen while both holds are empty
* lvt pull-downs against weak series pull-ups put the threshold near 0.7 V (0.9 V with regular nfets of 0.42 um)
xnpu seen hold_up vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpd seen hold_down vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xppu seen_s hold_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xppd seen hold_down seen_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* present buffer
* the second inverter drives the route to the logic, where present's fall sets a flop asynchronously
xnbl lost seen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpbl lost seen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnbp present lost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbp present lost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock gate
* enable follows present only while p1 is high, when ck_out is low whatever disable is, so the gate opens without cutting a pulse
* disable is a nand of enable and present, so the gate closes as soon as present falls, before p1 drifts after a stop
* the latch loads p1 and n1 with one nmos and one pmos gate each
xngi enable p1 present vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgi enable n1 present vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series nmos of 0.84 um pull disable down as the single 0.42 um nmos of the inverter did before
xngo disable enable gate_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngp gate_s present vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgo disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgp disable present vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngf keep disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgf keep disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngk enable n1 keep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgk enable p1 keep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output driver and its twin
* a nor of p1 and disable, so ck_out rests low while the squelch holds disable high
* 8.5 um for each of the series pmos: 8 um gave clk_rx_duty within 0.55% but moved the duty cycle at ck by 0.5 to 0.7%
* the twin on n1 keeps the load on p1 and n1 equal, its disable input tied off
xn8p ck_out p1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn8d ck_out disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8d drive disable vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
xp8p ck_out p1 drive vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
xn8n twin n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn8t twin vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8t drive_twin vss vdd vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=17.58 ps=17.58
xp8n twin n1 drive_twin vdd sky130_fd_pr__pfet_01v8 w=8.5 l=0.15 nf=2 ad=2.465 as=2.465 pd=17.58 ps=17.58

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
cw_drive drive vss 1f
cw_drive_twin drive_twin vss 1f
* 40 um from the pad to the squelch and 20 um from the dividers to the comparators
cw_pad_up pad_up vss 4f
cw_mean mean vss 2f
cw_mean_up mean_up vss 2f
* 20 um within each comparator
cw_tail_up tail_up vss 2f
cw_tail_down tail_down vss 2f
cw_mir_up mir_up vss 2f
cw_mir_down mir_down vss 2f
cw_out_up out_up vss 2f
cw_out_down out_down vss 2f
* 10 um local nets of the hold and the gate
cw_hold_up hold_up vss 1f
cw_hold_down hold_down vss 1f
cw_present present vss 1f
cw_seen seen vss 1f
cw_seen_s seen_s vss 1f
cw_lost lost vss 1f
cw_enable enable vss 1f
cw_disable disable vss 1f
cw_gate_s gate_s vss 1f
cw_keep keep vss 1f
* 50 um route to the deskew line
cw_ck_out ck_out vss 5f
.ends clk_rx
