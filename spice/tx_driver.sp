.subckt tx_driver din en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd vss

* default code: en7..en0 = 00111111

* data and its complement
* light load on din, 12 fF on din_n in 40 to 61 ps at ss (inverter_delay_ss.tsv, wn 1.68 to 0.84, 10 fF)
xmia_p din_n din vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmia_n din_n din vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* eight nand inputs and 100 um of wire, near 50 fF in 61 and 66 ps at ss (inverter_delay_ss.tsv, wn 3.36, 50 fF)
xmib_p data din_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmib_n data din_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* always-on pass gate in place of xmia, so data and data_b cross together
* 35 and 39 ps into 10 fF at ss, within 5 ps of the inverter (tgate_delay_ss.tsv and inverter_delay_ss.tsv, wn 1.68, 10 fF)
xmtg_n din vdd din_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtg_p din vss din_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xmib
xmic_p data_b din_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmic_n data_b din_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak cross-coupled pair pulls the two crossings together
xmk1_p data_b data vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmk1_n data_b data vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmk2_p data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmk2_n data data_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* leg 0
* data input sized for the nand rise, which sets the pad fall
xmup0_pa nand_up0 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the enable pmos only holds a disabled leg off, so it is minimum size
xmup0_pb nand_up0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup0_na nand_up0 data stack_up0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup0_nb stack_up0 en0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* strong pmos because the pad rises only once xmup is well on but falls as soon as it turns off
* about 30 fF on gate_up, rising in 38 to 66 ps at ss (inverter_delay_ss.tsv, wn 3.36, 20 and 50 fF)
xmup0_ip gate_up0 nand_up0 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup0_in gate_up0 nand_up0 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn0_pa nand_dn0 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn0_pb nand_dn0 en0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn0_na nand_dn0 data_b stack_dn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn0_nb stack_dn0 en0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak pmos delays the pull-down, so each leg breaks before it makes
xmdn0_ip gate_dn0 nand_dn0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn0_in gate_dn0 nand_dn0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* a sixth of the 300 ohm leg, so corners follow the resistor (own sweep, tt: 121 ohm for 10 um near vddq)
xmup0 vddq gate_up0 leg0 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
* same on-resistance as xmup (own sweep, tt: 77 ohm for 10 um at 30 mV)
xmdn0 leg0 gate_dn0 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
* one rx_term unit (250 ohm at typical), so both ends share heads and sheet over corners
xr0 leg0 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* leg 1
xmup1_pa nand_up1 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup1_pb nand_up1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup1_na nand_up1 data stack_up1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup1_nb stack_up1 en1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup1_ip gate_up1 nand_up1 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup1_in gate_up1 nand_up1 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn1_pa nand_dn1 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn1_pb nand_dn1 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn1_na nand_dn1 data_b stack_dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn1_nb stack_dn1 en1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn1_ip gate_dn1 nand_dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn1_in gate_dn1 nand_dn1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmup1 vddq gate_up1 leg1 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
xmdn1 leg1 gate_dn1 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
xr1 leg1 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* leg 2
xmup2_pa nand_up2 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup2_pb nand_up2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup2_na nand_up2 data stack_up2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup2_nb stack_up2 en2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup2_ip gate_up2 nand_up2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup2_in gate_up2 nand_up2 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn2_pa nand_dn2 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn2_pb nand_dn2 en2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn2_na nand_dn2 data_b stack_dn2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn2_nb stack_dn2 en2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn2_ip gate_dn2 nand_dn2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn2_in gate_dn2 nand_dn2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmup2 vddq gate_up2 leg2 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
xmdn2 leg2 gate_dn2 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
xr2 leg2 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* leg 3
xmup3_pa nand_up3 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup3_pb nand_up3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup3_na nand_up3 data stack_up3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup3_nb stack_up3 en3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup3_ip gate_up3 nand_up3 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup3_in gate_up3 nand_up3 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn3_pa nand_dn3 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_pb nand_dn3 en3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn3_na nand_dn3 data_b stack_dn3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn3_nb stack_dn3 en3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn3_ip gate_dn3 nand_dn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn3_in gate_dn3 nand_dn3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmup3 vddq gate_up3 leg3 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
xmdn3 leg3 gate_dn3 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
xr3 leg3 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* leg 4
xmup4_pa nand_up4 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup4_pb nand_up4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup4_na nand_up4 data stack_up4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup4_nb stack_up4 en4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup4_ip gate_up4 nand_up4 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup4_in gate_up4 nand_up4 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn4_pa nand_dn4 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_pb nand_dn4 en4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn4_na nand_dn4 data_b stack_dn4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn4_nb stack_dn4 en4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn4_ip gate_dn4 nand_dn4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn4_in gate_dn4 nand_dn4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmup4 vddq gate_up4 leg4 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
xmdn4 leg4 gate_dn4 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
xr4 leg4 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* leg 5
xmup5_pa nand_up5 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup5_pb nand_up5 en5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup5_na nand_up5 data stack_up5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup5_nb stack_up5 en5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup5_ip gate_up5 nand_up5 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup5_in gate_up5 nand_up5 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn5_pa nand_dn5 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn5_pb nand_dn5 en5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn5_na nand_dn5 data_b stack_dn5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn5_nb stack_dn5 en5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn5_ip gate_dn5 nand_dn5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn5_in gate_dn5 nand_dn5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmup5 vddq gate_up5 leg5 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
xmdn5 leg5 gate_dn5 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
xr5 leg5 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* leg 6
xmup6_pa nand_up6 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup6_pb nand_up6 en6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup6_na nand_up6 data stack_up6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup6_nb stack_up6 en6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup6_ip gate_up6 nand_up6 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup6_in gate_up6 nand_up6 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn6_pa nand_dn6 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn6_pb nand_dn6 en6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn6_na nand_dn6 data_b stack_dn6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn6_nb stack_dn6 en6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn6_ip gate_dn6 nand_dn6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn6_in gate_dn6 nand_dn6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmup6 vddq gate_up6 leg6 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
xmdn6 leg6 gate_dn6 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
xr6 leg6 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* leg 7
xmup7_pa nand_up7 data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup7_pb nand_up7 en7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup7_na nand_up7 data stack_up7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup7_nb stack_up7 en7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmup7_ip gate_up7 nand_up7 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup7_in gate_up7 nand_up7 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmdn7_pa nand_dn7 data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn7_pb nand_dn7 en7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn7_na nand_dn7 data_b stack_dn7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn7_nb stack_dn7 en7 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn7_ip gate_dn7 nand_dn7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn7_in gate_dn7 nand_dn7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmup7 vddq gate_up7 leg7 vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
xmdn7 leg7 gate_dn7 vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
xr7 leg7 pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* wire estimates at 0.1 fF/um
* 10 um in the input stage
cw_din_n din_n vss 1f
cw_din_d din_d vss 1f
* 100 um along the legs
cw_data data vss 10f
cw_data_b data_b vss 10f
* in each leg 2 um of stack, 10 um of nand output, 20 um to the output gates and to the resistor
cw_stack_up0 stack_up0 vss 0.2f
cw_nand_up0 nand_up0 vss 1f
cw_gate_up0 gate_up0 vss 2f
cw_stack_dn0 stack_dn0 vss 0.2f
cw_nand_dn0 nand_dn0 vss 1f
cw_gate_dn0 gate_dn0 vss 2f
cw_leg0 leg0 vss 2f
cw_stack_up1 stack_up1 vss 0.2f
cw_nand_up1 nand_up1 vss 1f
cw_gate_up1 gate_up1 vss 2f
cw_stack_dn1 stack_dn1 vss 0.2f
cw_nand_dn1 nand_dn1 vss 1f
cw_gate_dn1 gate_dn1 vss 2f
cw_leg1 leg1 vss 2f
cw_stack_up2 stack_up2 vss 0.2f
cw_nand_up2 nand_up2 vss 1f
cw_gate_up2 gate_up2 vss 2f
cw_stack_dn2 stack_dn2 vss 0.2f
cw_nand_dn2 nand_dn2 vss 1f
cw_gate_dn2 gate_dn2 vss 2f
cw_leg2 leg2 vss 2f
cw_stack_up3 stack_up3 vss 0.2f
cw_nand_up3 nand_up3 vss 1f
cw_gate_up3 gate_up3 vss 2f
cw_stack_dn3 stack_dn3 vss 0.2f
cw_nand_dn3 nand_dn3 vss 1f
cw_gate_dn3 gate_dn3 vss 2f
cw_leg3 leg3 vss 2f
cw_stack_up4 stack_up4 vss 0.2f
cw_nand_up4 nand_up4 vss 1f
cw_gate_up4 gate_up4 vss 2f
cw_stack_dn4 stack_dn4 vss 0.2f
cw_nand_dn4 nand_dn4 vss 1f
cw_gate_dn4 gate_dn4 vss 2f
cw_leg4 leg4 vss 2f
cw_stack_up5 stack_up5 vss 0.2f
cw_nand_up5 nand_up5 vss 1f
cw_gate_up5 gate_up5 vss 2f
cw_stack_dn5 stack_dn5 vss 0.2f
cw_nand_dn5 nand_dn5 vss 1f
cw_gate_dn5 gate_dn5 vss 2f
cw_leg5 leg5 vss 2f
cw_stack_up6 stack_up6 vss 0.2f
cw_nand_up6 nand_up6 vss 1f
cw_gate_up6 gate_up6 vss 2f
cw_stack_dn6 stack_dn6 vss 0.2f
cw_nand_dn6 nand_dn6 vss 1f
cw_gate_dn6 gate_dn6 vss 2f
cw_leg6 leg6 vss 2f
cw_stack_up7 stack_up7 vss 0.2f
cw_nand_up7 nand_up7 vss 1f
cw_gate_up7 gate_up7 vss 2f
cw_stack_dn7 stack_dn7 vss 0.2f
cw_nand_dn7 nand_dn7 vss 1f
cw_gate_dn7 gate_dn7 vss 2f
cw_leg7 leg7 vss 2f
* 100 um joining the legs at the pad
cw_pad pad vss 10f

.ends tx_driver
