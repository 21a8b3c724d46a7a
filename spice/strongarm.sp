.subckt strongarm inp inn clk outp outn vdd vss

* tail switch
* 32 um, with the sr_latch nand pull-ups at 3 um: slicer resolution 3.4 mV at ss and 105 C and
* 13.0 mV at ss and -40 C, against 8.1 and 23.1 mV with 16 um and 2 um (doc/notes/strongarm-resolution.md)
xmt tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* input pair
* inp drives the outn side so that outp wins when inp > inn
* 4.8 um2 each: 3.8 mV sigma for the pair from the kit vth mismatch, 38 fF at inp while evaluating
xm1 xn inp tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.4 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xm2 xp inn tail vdd sky130_fd_pr__pfet_01v8 w=12 l=0.4 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32

* cross-coupled pmos
* second offset term: 0.29 mV at the input per mV of vth here (own sweep, tt)
xm3 outp outn xp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 outn outp xn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled nmos
* standard vt: an lvt pair here took the estimated 3-sigma offset from 15 to 19 mV
xm5 outp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 outn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while clk is high
xmr1 outp clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr2 outn clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmr3 xp clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmr4 xn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimates
* 15 um across the input pair fingers
cw_tail tail vss 1.5f
* 10 um pair to latch
cw_xp xp vss 1f
cw_xn xn vss 1f
* 15 um latch to sr_latch inputs
cw_outp outp vss 1.5f
cw_outn outn vss 1.5f

.ends strongarm
