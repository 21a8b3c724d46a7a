* robslip receive slice: termination, clock path, two slicers and the 1:8 tree
* q0..q7 leave in serial order, q0 the earliest bit, and are read on the falling edge of ck4

.subckt rx_slice pad_d pad_c word_clk din0 din1 din2 din3 din4 din5 din6 skp
+ q0 q1 q2 q3 q4 q5 q6 q7 ck4 present vddq vdd vss

* termination and threshold
xterm_d pad_d vdd vss rx_term
xterm_c pad_c vdd vss rx_term
xvref vddq vref vss vref_div

* forwarded clock path
xclkrx pad_c ckr present vdd vss clk_rx
xcode word_clk din0 din1 din2 din3 din4 din5 din6 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss code_latch
xdeskew ckr ckd dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd vss deskew_line
xclkbuf ckd ck ckb vdd vss clk_buf

* even slicer decides at the rising edge of ck, odd at the falling edge
xsa_even pad_d vref ckb sep sen vdd vss strongarm
xsr_even sep sen even_l even_lb vdd vss sr_latch
xrt_even even_l ckb even evenb vdd vss dlatch
xsa_odd pad_d vref ck sop son vdd vss strongarm
xsr_odd sop son odd oddb vdd vss sr_latch

* divided and skipped clocks
xdiv2 ck ckb ck2 ck2b vdd vss div2
xskip ck2 ck2b skp ck2s vdd vss skip_sel
* ck2s drives the first stage directly, so its edges sit mid-way in the 1 Gb/s streams at slow.
* the buffer gives the ck4 divider both phases of ck2s, so that it toggles on the falling edge.
xck2buf ck2s ck2p ck2n vdd vss clk_buf
xdiv4 ck2n ck2p ck4 ck4b vdd vss div2

* first stage at 500 MHz
xdm_even even ck2s ea eb vdd vss demux12
xdm_odd odd ck2s oa ob vdd vss demux12

* second stage at 250 MHz, outputs in serial order
xdm_ea ea ck4 q0 q4 vdd vss demux12
xdm_oa oa ck4 q1 q5 vdd vss demux12
xdm_eb eb ck4 q2 q6 vdd vss demux12
xdm_ob ob ck4 q3 q7 vdd vss demux12

* wire estimates between blocks
cw_pad_d pad_d vss 15f
cw_pad_c pad_c vss 10f
cw_vref vref vss 15f
cw_ckr ckr vss 5f
cw_ckd ckd vss 5f
cw_ck ck vss 20f
cw_ckb ckb vss 20f
cw_sep sep vss 2f
cw_sen sen vss 2f
cw_sop sop vss 2f
cw_son son vss 2f
cw_even_l even_l vss 3f
cw_even even vss 8f
cw_odd odd vss 8f
cw_ck2 ck2 vss 4f
cw_ck2b ck2b vss 4f
cw_ck2s ck2s vss 25f
cw_ck2p ck2p vss 2f
cw_ck2n ck2n vss 6f
cw_ck4 ck4 vss 20f
cw_ea ea vss 6f
cw_eb eb vss 6f
cw_oa oa vss 6f
cw_ob ob vss 6f
cw_skp skp vss 10f

* word_clk and the code run about 100 um from the logic to code_latch, which sits at the line's end
cw_word_clk word_clk vss 10f
cw_din0 din0 vss 10f
cw_din1 din1 vss 10f
cw_din2 din2 vss 10f
cw_din3 din3 vss 10f
cw_din4 din4 vss 10f
cw_din5 din5 vss 10f
cw_din6 din6 vss 10f

* outputs run about 100 um to the logic
cw_q0 q0 vss 10f
cw_q1 q1 vss 10f
cw_q2 q2 vss 10f
cw_q3 q3 vss 10f
cw_q4 q4 vss 10f
cw_q5 q5 vss 10f
cw_q6 q6 vss 10f
cw_q7 q7 vss 10f
cw_present present vss 10f

.ends rx_slice
