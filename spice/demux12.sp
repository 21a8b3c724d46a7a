.subckt demux12 d ck q0 q1 vdd vss

* falling-edge clock, min size: one dff ck pin, 3 fF with wire, 46 ps at ss (inverter_delay_ss.tsv, wn 0.42, nearest load 2 fF)
xckf_p ckf ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckf_n ckf ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rising-edge bit
xrise d ck q1 q1b vdd vss dff

* falling-edge bit, then held to the next rising edge
* ck falls and closes the hold latch one flop delay before early can move
xfall d ckf early earlyb vdd vss dff
xhold early ck q0 q0b vdd vss dlatch

* wire, 10 um local net
cw_ckf ckf vss 1f

* wire, 5 um stubs on unused outputs
cw_q0b q0b vss 0.5f
cw_q1b q1b vss 0.5f
cw_earlyb earlyb vss 0.5f

* wire, 15 to 20 um across the cell
cw_early early vss 1.5f
cw_q0 q0 vss 2f
cw_q1 q1 vss 2f

.ends demux12
