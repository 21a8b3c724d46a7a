.subckt rx_term pad vss

* five 250 ohm legs, the unit of the tx_driver legs so both ends move together over corners
* 6 um wide keeps the head near a fifth of each leg and the current near 0.2 mA/um
xr0 pad vss vss sky130_fd_pr__res_high_po w=6 l=3.34
xr1 pad vss vss sky130_fd_pr__res_high_po w=6 l=3.34
xr2 pad vss vss sky130_fd_pr__res_high_po w=6 l=3.34
xr3 pad vss vss sky130_fd_pr__res_high_po w=6 l=3.34
xr4 pad vss vss sky130_fd_pr__res_high_po w=6 l=3.34

* 50 um joining the legs
cw_pad pad vss 5f

.ends rx_term
