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

* stage 1, dly6 dly5 dly4
* every bit is spread evenly along the line (dly6 two units a stage, dly5 one, the rest
* bit-reversed over stage pairs), so an edge caught by a code change sees one code or
* the other and never the low bits of one with the high bits of the other. each bit
* has as many units on odd stages as on even ones, to match rising and falling edges
* 1.55/3.5: a unit adds 18 ps at ss and 7.4 ps at ff, both edges (deskew_codes runs)
* 0.42 switches: their resistance hides part of each unit at ss, narrowing the ss/ff ratio
* wire: 15 um stage net, 3 um plate to switch, same in every stage
xn1 s1 s0 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp1 s1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc1_0 s1 b1_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs1_0 b1_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_1 s1 b1_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs1_1 b1_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_2 s1 b1_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs1_2 b1_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1_3 s1 b1_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs1_3 b1_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s1 s1 vss 1.5f
cw_b1_0 b1_0 vss 0.3f
cw_b1_1 b1_1 vss 0.3f
cw_b1_2 b1_2 vss 0.3f
cw_b1_3 b1_3 vss 0.3f

* stage 2, dly6 dly5 dly3
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc2_0 s2 b2_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs2_0 b2_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_1 s2 b2_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs2_1 b2_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_2 s2 b2_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs2_2 b2_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2_3 s2 b2_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs2_3 b2_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s2 s2 vss 1.5f
cw_b2_0 b2_0 vss 0.3f
cw_b2_1 b2_1 vss 0.3f
cw_b2_2 b2_2 vss 0.3f
cw_b2_3 b2_3 vss 0.3f

* stage 3, dly6 dly5 dly4
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc3_0 s3 b3_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs3_0 b3_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_1 s3 b3_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs3_1 b3_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_2 s3 b3_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs3_2 b3_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3_3 s3 b3_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs3_3 b3_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s3 s3 vss 1.5f
cw_b3_0 b3_0 vss 0.3f
cw_b3_1 b3_1 vss 0.3f
cw_b3_2 b3_2 vss 0.3f
cw_b3_3 b3_3 vss 0.3f

* stage 4, dly6 dly5 dly2
xn4 s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp4 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc4_0 s4 b4_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs4_0 b4_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4_1 s4 b4_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs4_1 b4_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4_2 s4 b4_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs4_2 b4_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc4_3 s4 b4_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs4_3 b4_3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s4 s4 vss 1.5f
cw_b4_0 b4_0 vss 0.3f
cw_b4_1 b4_1 vss 0.3f
cw_b4_2 b4_2 vss 0.3f
cw_b4_3 b4_3 vss 0.3f

* stage 5, dly6 dly5 dly3
xn5 s5 s4 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp5 s5 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc5_0 s5 b5_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs5_0 b5_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5_1 s5 b5_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs5_1 b5_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5_2 s5 b5_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs5_2 b5_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc5_3 s5 b5_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs5_3 b5_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s5 s5 vss 1.5f
cw_b5_0 b5_0 vss 0.3f
cw_b5_1 b5_1 vss 0.3f
cw_b5_2 b5_2 vss 0.3f
cw_b5_3 b5_3 vss 0.3f

* stage 6, dly6 dly5 dly4
xn6 s6 s5 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp6 s6 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc6_0 s6 b6_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs6_0 b6_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6_1 s6 b6_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs6_1 b6_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6_2 s6 b6_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs6_2 b6_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc6_3 s6 b6_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs6_3 b6_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s6 s6 vss 1.5f
cw_b6_0 b6_0 vss 0.3f
cw_b6_1 b6_1 vss 0.3f
cw_b6_2 b6_2 vss 0.3f
cw_b6_3 b6_3 vss 0.3f

* stage 7, dly6 dly5 dly4
xn7 s7 s6 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp7 s7 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc7_0 s7 b7_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs7_0 b7_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7_1 s7 b7_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs7_1 b7_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7_2 s7 b7_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs7_2 b7_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc7_3 s7 b7_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs7_3 b7_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s7 s7 vss 1.5f
cw_b7_0 b7_0 vss 0.3f
cw_b7_1 b7_1 vss 0.3f
cw_b7_2 b7_2 vss 0.3f
cw_b7_3 b7_3 vss 0.3f

* stage 8, dly6 dly5 dly1
xn8 s8 s7 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp8 s8 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc8_0 s8 b8_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs8_0 b8_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc8_1 s8 b8_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs8_1 b8_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc8_2 s8 b8_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs8_2 b8_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc8_3 s8 b8_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs8_3 b8_3 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s8 s8 vss 1.5f
cw_b8_0 b8_0 vss 0.3f
cw_b8_1 b8_1 vss 0.3f
cw_b8_2 b8_2 vss 0.3f
cw_b8_3 b8_3 vss 0.3f

* stage 9, dly6 dly5 dly4
xn9 s9 s8 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp9 s9 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc9_0 s9 b9_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs9_0 b9_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc9_1 s9 b9_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs9_1 b9_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc9_2 s9 b9_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs9_2 b9_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc9_3 s9 b9_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs9_3 b9_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s9 s9 vss 1.5f
cw_b9_0 b9_0 vss 0.3f
cw_b9_1 b9_1 vss 0.3f
cw_b9_2 b9_2 vss 0.3f
cw_b9_3 b9_3 vss 0.3f

* stage 10, dly6 dly5 dly3
xn10 s10 s9 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp10 s10 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc10_0 s10 b10_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs10_0 b10_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc10_1 s10 b10_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs10_1 b10_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc10_2 s10 b10_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs10_2 b10_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc10_3 s10 b10_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs10_3 b10_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s10 s10 vss 1.5f
cw_b10_0 b10_0 vss 0.3f
cw_b10_1 b10_1 vss 0.3f
cw_b10_2 b10_2 vss 0.3f
cw_b10_3 b10_3 vss 0.3f

* stage 11, dly6 dly5 dly2
xn11 s11 s10 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp11 s11 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc11_0 s11 b11_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs11_0 b11_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc11_1 s11 b11_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs11_1 b11_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc11_2 s11 b11_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs11_2 b11_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc11_3 s11 b11_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs11_3 b11_3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s11 s11 vss 1.5f
cw_b11_0 b11_0 vss 0.3f
cw_b11_1 b11_1 vss 0.3f
cw_b11_2 b11_2 vss 0.3f
cw_b11_3 b11_3 vss 0.3f

* stage 12, dly6 dly5 dly4
xn12 s12 s11 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp12 s12 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc12_0 s12 b12_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs12_0 b12_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc12_1 s12 b12_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs12_1 b12_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc12_2 s12 b12_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs12_2 b12_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc12_3 s12 b12_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs12_3 b12_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s12 s12 vss 1.5f
cw_b12_0 b12_0 vss 0.3f
cw_b12_1 b12_1 vss 0.3f
cw_b12_2 b12_2 vss 0.3f
cw_b12_3 b12_3 vss 0.3f

* stage 13, dly6 dly5 dly3
xn13 s13 s12 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp13 s13 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc13_0 s13 b13_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs13_0 b13_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc13_1 s13 b13_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs13_1 b13_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc13_2 s13 b13_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs13_2 b13_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc13_3 s13 b13_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs13_3 b13_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s13 s13 vss 1.5f
cw_b13_0 b13_0 vss 0.3f
cw_b13_1 b13_1 vss 0.3f
cw_b13_2 b13_2 vss 0.3f
cw_b13_3 b13_3 vss 0.3f

* stage 14, dly6 dly5 dly4
xn14 s14 s13 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp14 s14 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc14_0 s14 b14_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs14_0 b14_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc14_1 s14 b14_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs14_1 b14_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc14_2 s14 b14_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs14_2 b14_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc14_3 s14 b14_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs14_3 b14_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s14 s14 vss 1.5f
cw_b14_0 b14_0 vss 0.3f
cw_b14_1 b14_1 vss 0.3f
cw_b14_2 b14_2 vss 0.3f
cw_b14_3 b14_3 vss 0.3f

* stage 15, dly6 dly5 dly4
xn15 s15 s14 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp15 s15 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc15_0 s15 b15_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs15_0 b15_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc15_1 s15 b15_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs15_1 b15_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc15_2 s15 b15_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs15_2 b15_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc15_3 s15 b15_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs15_3 b15_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s15 s15 vss 1.5f
cw_b15_0 b15_0 vss 0.3f
cw_b15_1 b15_1 vss 0.3f
cw_b15_2 b15_2 vss 0.3f
cw_b15_3 b15_3 vss 0.3f

* stage 16, dly6 dly5 dly0
xn16 s16 s15 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp16 s16 s15 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc16_0 s16 b16_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs16_0 b16_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc16_1 s16 b16_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs16_1 b16_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc16_2 s16 b16_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs16_2 b16_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc16_3 s16 b16_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs16_3 b16_3 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s16 s16 vss 1.5f
cw_b16_0 b16_0 vss 0.3f
cw_b16_1 b16_1 vss 0.3f
cw_b16_2 b16_2 vss 0.3f
cw_b16_3 b16_3 vss 0.3f

* stage 17, dly6 dly5 dly4
xn17 s17 s16 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp17 s17 s16 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc17_0 s17 b17_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs17_0 b17_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc17_1 s17 b17_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs17_1 b17_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc17_2 s17 b17_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs17_2 b17_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc17_3 s17 b17_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs17_3 b17_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s17 s17 vss 1.5f
cw_b17_0 b17_0 vss 0.3f
cw_b17_1 b17_1 vss 0.3f
cw_b17_2 b17_2 vss 0.3f
cw_b17_3 b17_3 vss 0.3f

* stage 18, dly6 dly5 dly3
xn18 s18 s17 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp18 s18 s17 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc18_0 s18 b18_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs18_0 b18_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc18_1 s18 b18_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs18_1 b18_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc18_2 s18 b18_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs18_2 b18_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc18_3 s18 b18_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs18_3 b18_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s18 s18 vss 1.5f
cw_b18_0 b18_0 vss 0.3f
cw_b18_1 b18_1 vss 0.3f
cw_b18_2 b18_2 vss 0.3f
cw_b18_3 b18_3 vss 0.3f

* stage 19, dly6 dly5 dly4
xn19 s19 s18 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp19 s19 s18 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc19_0 s19 b19_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs19_0 b19_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc19_1 s19 b19_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs19_1 b19_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc19_2 s19 b19_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs19_2 b19_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc19_3 s19 b19_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs19_3 b19_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s19 s19 vss 1.5f
cw_b19_0 b19_0 vss 0.3f
cw_b19_1 b19_1 vss 0.3f
cw_b19_2 b19_2 vss 0.3f
cw_b19_3 b19_3 vss 0.3f

* stage 20, dly6 dly5 dly2
xn20 s20 s19 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp20 s20 s19 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc20_0 s20 b20_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs20_0 b20_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc20_1 s20 b20_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs20_1 b20_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc20_2 s20 b20_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs20_2 b20_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc20_3 s20 b20_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs20_3 b20_3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s20 s20 vss 1.5f
cw_b20_0 b20_0 vss 0.3f
cw_b20_1 b20_1 vss 0.3f
cw_b20_2 b20_2 vss 0.3f
cw_b20_3 b20_3 vss 0.3f

* stage 21, dly6 dly5 dly3
xn21 s21 s20 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp21 s21 s20 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc21_0 s21 b21_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs21_0 b21_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc21_1 s21 b21_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs21_1 b21_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc21_2 s21 b21_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs21_2 b21_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc21_3 s21 b21_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs21_3 b21_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s21 s21 vss 1.5f
cw_b21_0 b21_0 vss 0.3f
cw_b21_1 b21_1 vss 0.3f
cw_b21_2 b21_2 vss 0.3f
cw_b21_3 b21_3 vss 0.3f

* stage 22, dly6 dly5 dly4
xn22 s22 s21 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp22 s22 s21 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc22_0 s22 b22_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs22_0 b22_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc22_1 s22 b22_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs22_1 b22_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc22_2 s22 b22_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs22_2 b22_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc22_3 s22 b22_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs22_3 b22_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s22 s22 vss 1.5f
cw_b22_0 b22_0 vss 0.3f
cw_b22_1 b22_1 vss 0.3f
cw_b22_2 b22_2 vss 0.3f
cw_b22_3 b22_3 vss 0.3f

* stage 23, dly6 dly5 dly1
xn23 s23 s22 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp23 s23 s22 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc23_0 s23 b23_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs23_0 b23_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc23_1 s23 b23_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs23_1 b23_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc23_2 s23 b23_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs23_2 b23_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc23_3 s23 b23_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs23_3 b23_3 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s23 s23 vss 1.5f
cw_b23_0 b23_0 vss 0.3f
cw_b23_1 b23_1 vss 0.3f
cw_b23_2 b23_2 vss 0.3f
cw_b23_3 b23_3 vss 0.3f

* stage 24, dly6 dly5 dly4
xn24 s24 s23 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp24 s24 s23 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc24_0 s24 b24_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs24_0 b24_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc24_1 s24 b24_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs24_1 b24_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc24_2 s24 b24_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs24_2 b24_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc24_3 s24 b24_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs24_3 b24_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s24 s24 vss 1.5f
cw_b24_0 b24_0 vss 0.3f
cw_b24_1 b24_1 vss 0.3f
cw_b24_2 b24_2 vss 0.3f
cw_b24_3 b24_3 vss 0.3f

* stage 25, dly6 dly5 dly4
xn25 s25 s24 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp25 s25 s24 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc25_0 s25 b25_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs25_0 b25_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc25_1 s25 b25_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs25_1 b25_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc25_2 s25 b25_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs25_2 b25_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc25_3 s25 b25_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs25_3 b25_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s25 s25 vss 1.5f
cw_b25_0 b25_0 vss 0.3f
cw_b25_1 b25_1 vss 0.3f
cw_b25_2 b25_2 vss 0.3f
cw_b25_3 b25_3 vss 0.3f

* stage 26, dly6 dly5 dly3
xn26 s26 s25 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp26 s26 s25 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc26_0 s26 b26_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs26_0 b26_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc26_1 s26 b26_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs26_1 b26_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc26_2 s26 b26_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs26_2 b26_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc26_3 s26 b26_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs26_3 b26_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s26 s26 vss 1.5f
cw_b26_0 b26_0 vss 0.3f
cw_b26_1 b26_1 vss 0.3f
cw_b26_2 b26_2 vss 0.3f
cw_b26_3 b26_3 vss 0.3f

* stage 27, dly6 dly5 dly2
xn27 s27 s26 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp27 s27 s26 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc27_0 s27 b27_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs27_0 b27_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc27_1 s27 b27_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs27_1 b27_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc27_2 s27 b27_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs27_2 b27_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc27_3 s27 b27_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs27_3 b27_3 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s27 s27 vss 1.5f
cw_b27_0 b27_0 vss 0.3f
cw_b27_1 b27_1 vss 0.3f
cw_b27_2 b27_2 vss 0.3f
cw_b27_3 b27_3 vss 0.3f

* stage 28, dly6 dly5 dly4
xn28 s28 s27 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp28 s28 s27 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc28_0 s28 b28_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs28_0 b28_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc28_1 s28 b28_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs28_1 b28_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc28_2 s28 b28_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs28_2 b28_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc28_3 s28 b28_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs28_3 b28_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s28 s28 vss 1.5f
cw_b28_0 b28_0 vss 0.3f
cw_b28_1 b28_1 vss 0.3f
cw_b28_2 b28_2 vss 0.3f
cw_b28_3 b28_3 vss 0.3f

* stage 29, dly6 dly5 dly3
xn29 s29 s28 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp29 s29 s28 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc29_0 s29 b29_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs29_0 b29_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc29_1 s29 b29_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs29_1 b29_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc29_2 s29 b29_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs29_2 b29_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc29_3 s29 b29_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs29_3 b29_3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s29 s29 vss 1.5f
cw_b29_0 b29_0 vss 0.3f
cw_b29_1 b29_1 vss 0.3f
cw_b29_2 b29_2 vss 0.3f
cw_b29_3 b29_3 vss 0.3f

* stage 30, dly6 dly5 dly4
xn30 s30 s29 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp30 s30 s29 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc30_0 s30 b30_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs30_0 b30_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc30_1 s30 b30_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs30_1 b30_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc30_2 s30 b30_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs30_2 b30_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc30_3 s30 b30_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs30_3 b30_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s30 s30 vss 1.5f
cw_b30_0 b30_0 vss 0.3f
cw_b30_1 b30_1 vss 0.3f
cw_b30_2 b30_2 vss 0.3f
cw_b30_3 b30_3 vss 0.3f

* stage 31, dly6 dly5 and a dummy
xn31 s31 s30 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp31 s31 s30 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc31_0 s31 b31_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs31_0 b31_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc31_1 s31 b31_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs31_1 b31_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc31_2 s31 b31_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs31_2 b31_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc31_3 s31 b31_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs31_3 b31_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s31 s31 vss 1.5f
cw_b31_0 b31_0 vss 0.3f
cw_b31_1 b31_1 vss 0.3f
cw_b31_2 b31_2 vss 0.3f
cw_b31_3 b31_3 vss 0.3f

* stage 32, dly6 dly5 dly4
xn32 s32 s31 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp32 s32 s31 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xc32_0 s32 b32_0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs32_0 b32_0 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc32_1 s32 b32_1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs32_1 b32_1 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc32_2 s32 b32_2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs32_2 b32_2 g6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc32_3 s32 b32_3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xs32_3 b32_3 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_s32 s32 vss 1.5f
cw_b32_0 b32_0 vss 0.3f
cw_b32_1 b32_1 vss 0.3f
cw_b32_2 b32_2 vss 0.3f
cw_b32_3 b32_3 vss 0.3f

* output buffer
xn_out out s32 vss vss sky130_fd_pr__nfet_01v8 w=1.55 l=0.15 nf=1 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
xp_out out s32 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
cw_out out vss 2f

.ends deskew_line
