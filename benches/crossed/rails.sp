rails apart: data lane from one die's vddq into the other's threshold

.include $ROOT/spice/tx_slice.sp
.include $ROOT/benches/package_trace.sp

* sending die
vdd_tx vdd_tx 0 {vdd}
vq_tx vddq_tx 0 {vddq_tx}

* receiving die
vdd_rx vdd_rx 0 {vdd}
vq_rx vddq_rx 0 {vddq_rx}

* data held low, then high for the second operating point
vdin din_src 0 dc 0
rdin din_src din 50

* forwarded clock, 40 ps edges through 50 ohm
vckin ckin_src 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
rckin ckin_src ckin 50

* default driver code, en7..en0 = 00111111
ven_on en_on_src 0 {vdd}
ven_off en_off_src 0 0
ren0 en_on_src en0 1k
ren1 en_on_src en1 1k
ren2 en_on_src en2 1k
ren3 en_on_src en3 1k
ren4 en_on_src en4 1k
ren5 en_on_src en5 1k
ren6 en_off_src en6 1k
ren7 en_off_src en7 1k

xtx din ckin en0 en1 en2 en3 en4 en5 en6 en7 tx_d tx_c vddq_tx vdd_tx 0 tx_slice
xpkg tx_d tx_c pad_d pad_c 0 package_pair

* termination and threshold as in rx_slice
xterm_d pad_d vdd_rx 0 rx_term
xterm_c pad_c vdd_rx 0 rx_term
xvref vddq_rx vref 0 vref_div
cw_pad_d pad_d 0 15f
cw_pad_c pad_c 0 10f
cw_vref vref 0 15f

* both slicers on the pad and vref
vck ck_src 0 pulse(0 {vdd} 0.75n 40p 40p 460p 1n)
vckb ckb_src 0 pulse({vdd} 0 0.75n 40p 40p 460p 1n)
rck ck_src ck 50
rckb ckb_src ckb 50
xsa_even pad_d vref ckb sep sen vdd_rx 0 strongarm
xsr_even sep sen even_l even_lb vdd_rx 0 sr_latch
xsa_odd pad_d vref ck sop son vdd_rx 0 strongarm
xsr_odd sop son odd oddb vdd_rx 0 sr_latch
cw_sep sep 0 2f
cw_sen sen 0 2f
cw_sop sop 0 2f
cw_son son 0 2f
cw_even_l even_l 0 3f
cw_odd odd 0 8f

.control
op
let vlow = v(pad_d)
set vlow = $&vlow
let vd = v(vdd_rx)
alter vdin dc = $&vd
op
let vhigh = v(pad_d)
let mid = 0.5*(vhigh + $vlow)
let vhigh_mv = 1000*vhigh
let vlow_mv = 1000*$vlow
let mid_mv = 1000*mid
let vref_mv = 1000*v(vref)
let threshold_error_mv = 1000*(v(vref) - mid)
let vddq_tx_mv = 1000*v(vddq_tx)
let vddq_rx_mv = 1000*v(vddq_rx)
echo "vddq_tx_mv = $&vddq_tx_mv"
echo "vddq_rx_mv = $&vddq_rx_mv"
echo "vhigh_mv = $&vhigh_mv"
echo "vlow_mv = $&vlow_mv"
echo "mid_mv = $&mid_mv"
echo "vref_mv = $&vref_mv"
echo "threshold_error_mv = $&threshold_error_mv"
.endc

.end
