.subckt tx_leg data data_b en pad vddq vdd vss

* pull-up nand and gate driver
* data input sized for the nand rise, which sets the pad fall
xmup_pa nand_up data vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the enable pmos only holds a disabled leg off, so it is minimum size
xmup_pb nand_up en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmup_na nand_up data stack_up vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup_nb stack_up en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* strong pmos because the pad rises only once xmup is well on but falls as soon as it turns off
* about 30 fF on gate_up, rising in 38 to 66 ps at ss (inverter_delay_ss.tsv, wn 3.36, 20 and 50 fF)
xmup_ip gate_up nand_up vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmup_in gate_up nand_up vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* pull-down nand and gate driver
xmdn_pa nand_dn data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdn_pb nand_dn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdn_na nand_dn data_b stack_dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn_nb stack_dn en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak pmos delays the pull-down, so each leg breaks before it makes
xmdn_ip gate_dn nand_dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdn_in gate_dn nand_dn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* output
* a sixth of the 300 ohm leg, so corners follow the resistor (own sweep, tt: 121 ohm for 10 um near vddq)
xmup vddq gate_up leg vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=4 ad=7.25 as=7.25 pd=52.32 ps=52.32
* same on-resistance as xmup (own sweep, tt: 77 ohm for 10 um at 30 mV)
xmdn leg gate_dn vss vss sky130_fd_pr__nfet_01v8 w=16.75 l=0.15 nf=4 ad=4.8575 as=4.8575 pd=35.82 ps=35.82
* one rx_term unit (250 ohm at typical), so both ends share heads and sheet over corners
xr leg pad vss sky130_fd_pr__res_high_po w=6 l=3.34

* wire: 2 um of stack, 10 um of nand output, 20 um to the output gates and to the resistor
cw_stack_up stack_up vss 0.2f
cw_nand_up nand_up vss 1f
cw_gate_up gate_up vss 2f
cw_stack_dn stack_dn vss 0.2f
cw_nand_dn nand_dn vss 1f
cw_gate_dn gate_dn vss 2f
cw_leg leg vss 2f
.ends tx_leg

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
* in place its edges take 1.2 to 1.3 times as long as those of din_n, and data_b crosses within 11 ps
* of data, the closest of the widths 0.5 to 2 um (tx_driver_check, all corners)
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

* legs of 300 ohm, six enabled for 50 ohm
xleg0 data data_b en0 pad vddq vdd vss tx_leg
xleg1 data data_b en1 pad vddq vdd vss tx_leg
xleg2 data data_b en2 pad vddq vdd vss tx_leg
xleg3 data data_b en3 pad vddq vdd vss tx_leg
xleg4 data data_b en4 pad vddq vdd vss tx_leg
xleg5 data data_b en5 pad vddq vdd vss tx_leg
xleg6 data data_b en6 pad vddq vdd vss tx_leg
xleg7 data data_b en7 pad vddq vdd vss tx_leg

* wire estimates at 0.1 fF/um
* 10 um in the input stage
cw_din_n din_n vss 1f
cw_din_d din_d vss 1f
* 100 um along the legs
cw_data data vss 10f
cw_data_b data_b vss 10f
* 100 um joining the legs at the pad
cw_pad pad vss 10f

.ends tx_driver
