.subckt vref_div vddq vref vss

* four identical 5 kohm units, three over one, so heads and corners cancel in the ratio
* 20 kohm in all draws 25 uA at typical (20 uA at slow, 31 uA at fast)
xr0 vddq tap2 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=14.2
xr2 tap1 vref vss sky130_fd_pr__res_high_po w=1 l=14.2
xr3 vref vss vss sky130_fd_pr__res_high_po w=1 l=14.2

* decoupling
* kickback taken as about 10 fC at every clock edge, one slicer evaluating while the other resets
* (input pair cgs and cgd against the tail and drain swings), so 7.7 pF holds the step near 1.3 mV
xc0 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc1 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc3 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc4 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc5 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc6 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc7 vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire estimates at 0.1 fF/um
* 15 um between units
cw_tap2 tap2 vss 1.5f
cw_tap1 tap1 vss 1.5f
* 100 um over the capacitors
cw_vref vref vss 10f

.ends vref_div
