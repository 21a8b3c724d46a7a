clk_rx duty: forwarded clock from the bench source through driver and package to ck_out

.include $ROOT/spice/tx_slice.sp
.include $ROOT/benches/package_trace.sp

* supplies, clk_rx on its own so its power can be read
vdd_tx vdd_tx 0 {vdd}
vddq_tx vddq_tx 0 {vddq}
vdd_rx vdd_rx 0 {vdd}
vddq_rx vddq_rx 0 {vddq}
vdd_load vdd_load 0 {vdd}

* bench clock, 40 ps edges through 50 ohm
vckin ckin_src 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rckin ckin_src ckin 50

* data held low
vdin din_src 0 0
rdin din_src din 1k

* default driver code, en7..en0 = 00111111
ven0 en0_src 0 {vdd}
ren0 en0_src en0 1k
ven1 en1_src 0 {vdd}
ren1 en1_src en1 1k
ven2 en2_src 0 {vdd}
ren2 en2_src en2 1k
ven3 en3_src 0 {vdd}
ren3 en3_src en3 1k
ven4 en4_src 0 {vdd}
ren4 en4_src en4 1k
ven5 en5_src 0 {vdd}
ren5 en5_src en5 1k
ven6 en6_src 0 0
ren6 en6_src en6 1k
ven7 en7_src 0 0
ren7 en7_src en7 1k

xtx din ckin en0 en1 en2 en3 en4 en5 en6 en7 tx_d tx_c vddq_tx vdd_tx 0 tx_slice
xchannel tx_d tx_c pad_d pad_c 0 package_pair

* receive pads
xterm_d pad_d vdd_rx 0 rx_term
xterm_c pad_c vdd_rx 0 rx_term
cw_pad_d pad_d 0 15f
cw_pad_c pad_c 0 10f

xdut pad_c ckr present vdd_rx 0 clk_rx
cw_ckr ckr 0 5f

* deskew line at mid code 64
vdly_high dly_high_src 0 {vdd}
vdly_low dly_low_src 0 0
rdly0 dly_low_src dly0 1k
rdly1 dly_low_src dly1 1k
rdly2 dly_low_src dly2 1k
rdly3 dly_low_src dly3 1k
rdly4 dly_low_src dly4 1k
rdly5 dly_low_src dly5 1k
rdly6 dly_high_src dly6 1k
xdeskew ckr ckd dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd_load 0 deskew_line
cw_ckd ckd 0 5f
xclkbuf ckd ck ckb vdd_load 0 clk_buf
cw_ck ck 0 20f
cw_ckb ckb 0 20f

* loads of ck and ckb as in the receive slice
xvref vddq_rx vref 0 vref_div
xsa_even pad_d vref ckb sep sen vdd_load 0 strongarm
xsr_even sep sen even_l even_lb vdd_load 0 sr_latch
xrt_even even_l ckb even evenb vdd_load 0 dlatch
xsa_odd pad_d vref ck sop son vdd_load 0 strongarm
xsr_odd sop son odd oddb vdd_load 0 sr_latch
xdiv2 ck ckb ck2 ck2b vdd_load 0 div2
cw_sep sep 0 2f
cw_sen sen 0 2f
cw_sop sop 0 2f
cw_son son 0 2f
cw_even_l even_l 0 3f
cw_even even 0 8f
cw_odd odd 0 8f
* skip_sel's inputs (18 fF extracted) and the route between the cells
cload_ck2 ck2 0 22f
cload_ck2b ck2b 0 22f

.ic v(xdiv2.m)=0 v(xdiv2.mb)={vdd} v(xdiv2.s)=0 v(xdiv2.sb)={vdd}
* clk_rx's squelch starts open, as in the lane
.ic v(xdut.hold_up)=0 v(xdut.hold_down)=0 v(xdut.enable)={vdd} v(xdut.disable)=0

.control
* the threshold and the coupling settle within 20 ns, then eight periods from 25 ns are read;
* KLU with 10 ps steps at most moved the duty at typical from 0.332% to 0.322% at ckr and from
* -1.645% to -1.642% at ck against the default solver with 5 ps steps, in a third of the time
option noinit klu
tran 10p 35n
let start = 25n
let cycles = 8
let half = @vdd_rx[dc] / 2

meas tran pad_mean avg v(pad_c) from=25n to=33n
meas tran power_avg avg i(vdd_rx) from=25n to=33n

let high = 0
let high_ck = 0
let delay = 0
let k = 1
while k <= cycles
  meas tran pad_rise when v(pad_c)=pad_mean rise=$&k td=$&start
  meas tran out_rise when v(ckr)=half rise=1 td=$&pad_rise
  meas tran out_fall when v(ckr)=half fall=1 td=$&out_rise
  meas tran ck_rise when v(ck)=half rise=1 td=$&out_rise
  meas tran ck_fall when v(ck)=half fall=1 td=$&ck_rise
  let high = high + out_fall - out_rise
  let high_ck = high_ck + ck_fall - ck_rise
  let delay = delay + out_rise - pad_rise
  let k = k + 1
end
meas tran first_rise when v(pad_c)=pad_mean rise=1 td=$&start
let last = cycles + 1
meas tran last_rise when v(pad_c)=pad_mean rise=$&last td=$&start
let period = (last_rise - first_rise) / cycles

let duty_error = 100 * (high / cycles / period - 0.5)
let duty_error_ck = 100 * (high_ck / cycles / period - 0.5)
let delay_ps = 1e12 * delay / cycles
let period_ps = 1e12 * period
let power = -1000 * power_avg * @vdd_rx[dc]
echo "duty_error_pct = $&duty_error"
echo "duty_error_ck_pct = $&duty_error_ck"
echo "delay_ps = $&delay_ps"
echo "period_ps = $&period_ps"
echo "power_mw = $&power"
.endc

.end
