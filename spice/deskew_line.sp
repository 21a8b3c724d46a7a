.subckt deskew_stage in out sel_a sel_b sel_c vdd vss
* 1.55/3.5: a unit adds 18 ps at ss and 7.4 ps at ff, both edges (deskew_codes runs)
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* switched units, two on sel_a
* 1.6 um squares, because 1 um units took the ss/ff delay ratio per code to about 3.1 against 2.8
* 0.42 switches: their resistance hides part of each unit at ss, narrowing the ss/ff ratio
* the sel_a pair is one instance at m=2, and mult=2 gives it the mismatch of the pair's area
xc_a out plate_a sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 m=2 mult=2
xs_a plate_a sel_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2
xc_b out plate_b sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs_b plate_b sel_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc_c out plate_c sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs_c plate_c sel_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire: 15 um stage net, 3 um plate to switch
cw_out out vss 1.5f
cw_plate_a plate_a vss 0.6f
cw_plate_b plate_b vss 0.3f
cw_plate_c plate_c vss 0.3f
.ends deskew_stage

.subckt deskew_line in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss

* code drivers
* output stages scale with each line's load so the seven lines switch together, because
* skew between bits at a carry passes through far codes and shortens a clock phase
* wire: dly2 to dly6 run the whole line (350 um), dly0 and dly1 about half of it
xn_a0 h0 dly0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_a0 h0 dly0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_b0 g0 h0 vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
xp_b0 g0 h0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
cw_h0 h0 vss 1f
cw_g0 g0 vss 18f
xn_a1 h1 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp_a1 h1 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn_b1 g1 h1 vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xp_b1 g1 h1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
cw_h1 h1 vss 1f
cw_g1 g1 vss 20f
xn_a2 h2 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp_a2 h2 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn_b2 g2 h2 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xp_b2 g2 h2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
cw_h2 h2 vss 1f
cw_g2 g2 vss 35f
xn_a3 h3 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xp_a3 h3 dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn_b3 g3 h3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_b3 g3 h3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_h3 h3 vss 1f
cw_g3 g3 vss 35f
xn_a4 h4 dly4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp_a4 h4 dly4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn_b4 g4 h4 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp_b4 g4 h4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
cw_h4 h4 vss 1f
cw_g4 g4 vss 35f
xn_a5 h5 dly5 vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 nf=1 ad=0.2755 as=0.2755 pd=2.48 ps=2.48
xp_a5 h5 dly5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
xn_b5 g5 h5 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xp_b5 g5 h5 vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
cw_h5 h5 vss 1f
cw_g5 g5 vss 35f
xn_a6 h6 dly6 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 nf=1 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
xp_a6 h6 dly6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xn_b6 g6 h6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp_b6 g6 h6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_h6 h6 vss 1f
cw_g6 g6 vss 35f

* input buffer
* small gate on the clk_rx output (3.4 fF at tt), drives the first stage in 43 ps at ss (inverter_delay_ss.tsv, nearest wn 0.84, 5 fF)
xn0 s0 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp0 s0 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.9 l=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
cw_s0 s0 vss 1.5f

* loaded stages
* every bit is spread evenly along the line (dly6 two units a stage, dly5 one, the rest
* bit-reversed over stage pairs), so an edge caught by a code change sees one code or
* the other and never the low bits of one with the high bits of the other. each bit
* has as many units on odd stages as on even ones, to match rising and falling edges
* the third switch of stage 31 is a dummy held off
xst1 s0 s1 g6 g5 g4 vdd vss deskew_stage
xst2 s1 s2 g6 g5 g3 vdd vss deskew_stage
xst3 s2 s3 g6 g5 g4 vdd vss deskew_stage
xst4 s3 s4 g6 g5 g2 vdd vss deskew_stage
xst5 s4 s5 g6 g5 g3 vdd vss deskew_stage
xst6 s5 s6 g6 g5 g4 vdd vss deskew_stage
xst7 s6 s7 g6 g5 g4 vdd vss deskew_stage
xst8 s7 s8 g6 g5 g1 vdd vss deskew_stage
xst9 s8 s9 g6 g5 g4 vdd vss deskew_stage
xst10 s9 s10 g6 g5 g3 vdd vss deskew_stage
xst11 s10 s11 g6 g5 g2 vdd vss deskew_stage
xst12 s11 s12 g6 g5 g4 vdd vss deskew_stage
xst13 s12 s13 g6 g5 g3 vdd vss deskew_stage
xst14 s13 s14 g6 g5 g4 vdd vss deskew_stage
xst15 s14 s15 g6 g5 g4 vdd vss deskew_stage
xst16 s15 s16 g6 g5 g0 vdd vss deskew_stage
xst17 s16 s17 g6 g5 g4 vdd vss deskew_stage
xst18 s17 s18 g6 g5 g3 vdd vss deskew_stage
xst19 s18 s19 g6 g5 g4 vdd vss deskew_stage
xst20 s19 s20 g6 g5 g2 vdd vss deskew_stage
xst21 s20 s21 g6 g5 g3 vdd vss deskew_stage
xst22 s21 s22 g6 g5 g4 vdd vss deskew_stage
xst23 s22 s23 g6 g5 g1 vdd vss deskew_stage
xst24 s23 s24 g6 g5 g4 vdd vss deskew_stage
xst25 s24 s25 g6 g5 g4 vdd vss deskew_stage
xst26 s25 s26 g6 g5 g3 vdd vss deskew_stage
xst27 s26 s27 g6 g5 g2 vdd vss deskew_stage
xst28 s27 s28 g6 g5 g4 vdd vss deskew_stage
xst29 s28 s29 g6 g5 g3 vdd vss deskew_stage
xst30 s29 s30 g6 g5 g4 vdd vss deskew_stage
xst31 s30 s31 g6 g5 vss vdd vss deskew_stage
xst32 s31 s32 g6 g5 g4 vdd vss deskew_stage

* output buffer
xn_out out s32 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp_out out s32 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
cw_out out vss 2f

.ends deskew_line
