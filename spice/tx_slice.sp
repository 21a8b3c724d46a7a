* robslip transmit slice: data and forwarded clock drivers on vddq

.subckt tx_slice din ckin en0 en1 en2 en3 en4 en5 en6 en7 pad_d pad_c vddq vdd vss

xdata din en0 en1 en2 en3 en4 en5 en6 en7 pad_d vddq vdd vss tx_driver
xclock ckin en0 en1 en2 en3 en4 en5 en6 en7 pad_c vddq vdd vss tx_driver

* code bus runs to both drivers, about 60 um each
cw_en0 en0 vss 6f
cw_en1 en1 vss 6f
cw_en2 en2 vss 6f
cw_en3 en3 vss 6f
cw_en4 en4 vss 6f
cw_en5 en5 vss 6f
cw_en6 en6 vss 6f
cw_en7 en7 vss 6f

.ends tx_slice
