.subckt strongarm inp inn clk outp outn vdd vss

* tail switch
* 32 um, as before: it sets how soon xp and xn cross the second stage's threshold after clk
* falls, and so the aperture; 8 um decided 5 mV 54 ps later at ss and -40 C
xmt tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* input pair
* inp drives the outn side so that outp wins when inp > inn
* 4.8 um2 each: 3.8 mV sigma for the pair from the kit vth mismatch, 38 fF at inp while evaluating
xm1 xn inp tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.4 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xm2 xp inn tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.4 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* first stage reset
* 1 um empties xp and xn within the cold, slow reset phase, so the second stage starts precharged
xmr1 xp clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr2 xn clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage inputs
* the faster of xp and xn pulls its own side down, so the latch starts near vdd where its nmos
* pair has full overdrive; at ss and -40 C a latch resolving around mid-rail has almost no gain
* 4 um: 2 um decided 5 mV 17 ps later at ss and -40 C, and 1 um missed it
xmi1 lp xn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmi2 ln xp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled nmos
* lvt, so that it keeps its gate drive once both sides have fallen towards mid-rail at the cold,
* slow end; its mismatch is divided by the first stage's gain
xmc1 ap an lp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 an ap ln vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pmos
* lvt at its shortest length; 0.5 um restores the losing side, and 1 um and 2 um slowed the fall
xmc3 ap an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmc4 an ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge while xp and xn are low
* released by the same node that pulls the side down, so the release adds to the differential
* 1 um: 2 um and 4 um fought the fall 13 and 31 ps longer at 5 mV at ss and -40 C
xmh1 ap xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2 an xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh3 lp xn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh4 ln xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* outp rises when an falls; they give the latch nodes equal loads whatever the sr_latch holds,
* since a nand input loads its node by the latch's state and left several mV of offset
* half these widths decided 5 mV 38 ps later at ss and -40 C
xmo1 outp an vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 outp an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo3 outn ap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4 outn ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
* 15 um across the input pair fingers
cw_tail tail vss 1.5f
* 10 um pair to second stage
cw_xp xp vss 1f
cw_xn xn vss 1f
* 5 um inside the second stage
cw_ap ap vss 0.5f
cw_an an vss 0.5f
* 15 um inverters to sr_latch inputs
cw_outp outp vss 1.5f
cw_outn outn vss 1.5f

.ends strongarm
