clk_rx idle: clock pad held low, then high, under seeded noise, then the forwarded clock starts

.include $ROOT/spice/tx_slice.sp
.include $ROOT/spice/rx_slice.sp
.include $ROOT/benches/package_trace.sp
.include $ROOT/tests/cases/clk_rx_idle_noise.sp

* supplies, the receive slice on its own
vdd_tx vdd_tx 0 {vdd}
vddq_tx vddq_tx 0 {vddq}
vdd_rx vdd_rx 0 {vdd}
vddq_rx vddq_rx 0 {vddq}

* bench clock, 40 ps edges through 50 ohm
* low to 20 ns, high to 45 ns, then 1 GHz from a falling edge at 45 ns
vckin ckin_src 0 pwl(0 0 20n 0 20.04n {vdd} 45n {vdd} 45.04n 0 45.5n 0 45.54n {vdd} 46n {vdd}
+ 46.04n 0 46.5n 0 46.54n {vdd} 47n {vdd} 47.04n 0 47.5n 0 47.54n {vdd} 48n {vdd}
+ 48.04n 0 48.5n 0 48.54n {vdd} 49n {vdd} 49.04n 0 49.5n 0 49.54n {vdd} 50n {vdd}
+ 50.04n 0 50.5n 0 50.54n {vdd} 51n {vdd} 51.04n 0 51.5n 0 51.54n {vdd} 52n {vdd}
+ 52.04n 0 52.5n 0 52.54n {vdd} 53n {vdd} 53.04n 0 53.5n 0 53.54n {vdd} 54n {vdd}
+ 54.04n 0 54.5n 0 54.54n {vdd} 55n {vdd} 55.04n 0 55.5n 0 55.54n {vdd} 56n {vdd}
+ 56.04n 0 56.5n 0 56.54n {vdd} 57n {vdd} 57.04n 0 57.5n 0 57.54n {vdd} 58n {vdd}
+ 58.04n 0 58.5n 0 58.54n {vdd} 59n {vdd} 59.04n 0 59.5n 0 59.54n {vdd} 60n {vdd}
+ 60.04n 0 60.5n 0 60.54n {vdd} 61n {vdd} 61.04n 0 61.5n 0 61.54n {vdd} 62n {vdd}
+ 62.04n 0)
rckin ckin_src ckin 50

* data held low
vdin din_src 0 0
rdin din_src din 1k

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
xchannel tx_d tx_c pad_d pad_c 0 package_pair

* noise onto the clock pad
* 1 kohm from a 1.42 V peak-to-peak source moves the pad by 40 mV peak to peak at typical
rnoise noise_src pad_c 1k

* deskew code 64, skp low
vdly_high dly_high_src 0 {vdd}
vdly_low dly_low_src 0 0
rdly0 dly_low_src dly0 1k
rdly1 dly_low_src dly1 1k
rdly2 dly_low_src dly2 1k
rdly3 dly_low_src dly3 1k
rdly4 dly_low_src dly4 1k
rdly5 dly_low_src dly5 1k
rdly6 dly_high_src dly6 1k
rskp dly_low_src skp 1k

* the code is static, so code_latch stays open
rword dly_low_src word_clk 1k
xrx pad_d pad_c word_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 skp q0 q1 q2 q3 q4 q5 q6 q7 ck4 vddq_rx vdd_rx 0 rx_slice

* divider and switch states as in the lane; clk_rx starts from its own operating point
.ic v(xrx.xdiv2.m)=0 v(xrx.xdiv2.mb)={vdd} v(xrx.xdiv2.s)=0 v(xrx.xdiv2.sb)={vdd}
.ic v(xrx.xdiv4.m)=0 v(xrx.xdiv4.mb)={vdd} v(xrx.xdiv4.s)={vdd} v(xrx.xdiv4.sb)=0
.ic v(xrx.xskip.sync1_m)={vdd} v(xrx.xskip.sync1_s)=0 v(xrx.xskip.sync2_m)={vdd} v(xrx.xskip.sync2_s)=0
.ic v(xrx.xskip.ena_m)={vdd} v(xrx.xskip.ena_s)=0 v(xrx.xskip.enb_m)=0 v(xrx.xskip.enb_s)={vdd}

.control
* idle windows start 5 ns after the run and 10 ns after the pad steps high, so that the threshold
* filters have settled; the clock's first edge at the pad is its fall after 45 ns; KLU, as in the
* lane, takes about a tenth off the run
option noinit klu
tran 20p 62n
let half = @vdd_rx[dc] / 2

meas tran idle_pad_low_max max v(pad_c) from=5n to=20n
meas tran idle_pad_low_min min v(pad_c) from=5n to=20n
meas tran idle_pad_high_max max v(pad_c) from=30n to=45n
meas tran idle_pad_high_min min v(pad_c) from=30n to=45n
meas tran pad_high avg v(pad_c) from=30n to=45n
meas tran vdd_low avg i(vdd_rx) from=5n to=20n
meas tran vddq_low avg i(vddq_rx) from=5n to=20n
meas tran vdd_high avg i(vdd_rx) from=30n to=45n
meas tran vddq_high avg i(vddq_rx) from=30n to=45n

* ck_out edges, counted between consecutive time points
let above = v(xrx.ckr) gt half
let points = length(above)
let last = points - 1
let before = points - 2
let changes = abs(above[1,$&last] - above[0,$&before])
let moments = time[1,$&last]
let idle = ((moments gt 5n) and (moments lt 20n)) or ((moments gt 30n) and (moments lt 45n))
let counted = changes * idle
let idle_edges = mean(counted) * length(counted)

* first clock edge at the pad, then the first ck_out rise from which every period is whole
let pad_mid = pad_high / 2
meas tran first_edge when v(pad_c)=pad_mid fall=1 td=45n
let periods = 10
let start = 1
let k = 1
while k < periods
  let next = k + 1
  meas tran rise_k when v(xrx.ckr)=half rise=$&k td=$&first_edge
  meas tran fall_k when v(xrx.ckr)=half fall=1 td=$&rise_k
  meas tran rise_next when v(xrx.ckr)=half rise=$&next td=$&first_edge
  let high_time = fall_k - rise_k
  let period = rise_next - rise_k
  if (high_time lt 0.4n) or (high_time gt 0.6n) or (period lt 0.9n) or (period gt 1.1n)
    let start = next
  end
  let k = k + 1
end
meas tran running when v(xrx.ckr)=half rise=$&start td=$&first_edge
let start_periods = (running - first_edge) / 1n

let idle_pad_pp_mv = 1000 * (idle_pad_low_max - idle_pad_low_min)
if idle_pad_high_max - idle_pad_high_min gt idle_pad_low_max - idle_pad_low_min
  let idle_pad_pp_mv = 1000 * (idle_pad_high_max - idle_pad_high_min)
end
let pad_high_mv = 1000 * pad_high
let idle_current_ua = -1e6 * (vdd_low + vddq_low + vdd_high + vddq_high) / 2
echo "idle_edges = $&idle_edges"
echo "start_periods = $&start_periods"
echo "idle_current_ua = $&idle_current_ua"
echo "idle_pad_pp_mv = $&idle_pad_pp_mv"
echo "pad_high_mv = $&pad_high_mv"
.endc

.end
