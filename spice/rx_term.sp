.subckt rx_term pad vdd vss

* six legs built as the tx_driver legs, one 250 ohm res_high_po unit over an always-on nmos,
* so both ends carry the same share of transistor and keep their ratio when process and passives cross
* the nmos runs at vgs = vdd, where 15.25 um gives 51 ohm at tt. that puts the termination at the
* driver's pull-up plus the package's 0.6 ohm and centres vref's error over the corners
xr0 pad leg0 vss sky130_fd_pr__res_high_po w=6 l=3.34
xr1 pad leg1 vss sky130_fd_pr__res_high_po w=6 l=3.34
xr2 pad leg2 vss sky130_fd_pr__res_high_po w=6 l=3.34
xr3 pad leg3 vss sky130_fd_pr__res_high_po w=6 l=3.34
xr4 pad leg4 vss sky130_fd_pr__res_high_po w=6 l=3.34
xr5 pad leg5 vss sky130_fd_pr__res_high_po w=6 l=3.34
xm0 leg0 vdd vss vss sky130_fd_pr__nfet_01v8 w=15.25 l=0.15 nf=4 ad=4.4225 as=4.4225 pd=32.82 ps=32.82
xm1 leg1 vdd vss vss sky130_fd_pr__nfet_01v8 w=15.25 l=0.15 nf=4 ad=4.4225 as=4.4225 pd=32.82 ps=32.82
xm2 leg2 vdd vss vss sky130_fd_pr__nfet_01v8 w=15.25 l=0.15 nf=4 ad=4.4225 as=4.4225 pd=32.82 ps=32.82
xm3 leg3 vdd vss vss sky130_fd_pr__nfet_01v8 w=15.25 l=0.15 nf=4 ad=4.4225 as=4.4225 pd=32.82 ps=32.82
xm4 leg4 vdd vss vss sky130_fd_pr__nfet_01v8 w=15.25 l=0.15 nf=4 ad=4.4225 as=4.4225 pd=32.82 ps=32.82
xm5 leg5 vdd vss vss sky130_fd_pr__nfet_01v8 w=15.25 l=0.15 nf=4 ad=4.4225 as=4.4225 pd=32.82 ps=32.82

* wire
* 60 um joining the legs, 10 um from each resistor to its nmos
cw_pad pad vss 6f
cw_leg0 leg0 vss 1f
cw_leg1 leg1 vss 1f
cw_leg2 leg2 vss 1f
cw_leg3 leg3 vss 1f
cw_leg4 leg4 vss 1f
cw_leg5 leg5 vss 1f

.ends rx_term
