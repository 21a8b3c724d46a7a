clk_rx idle: clock pad held low, then high, under seeded noise, then the forwarded clock starts, stops and restarts at each level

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
* rises at every half nanosecond and falls at every whole one
* run switches between the clock and the rest level only while the two are equal, so that no change
* of source makes a glitch
*   0 to 20 ns      pad low, idle
*   20 to 45 ns     pad high, idle
*   45 to 67 ns     1 GHz from a fall at 45 ns, 22 periods, stopped with a fall at 67 ns
*   67 to 87.5 ns   stopped low
*   87.5 to 108.5   1 GHz from a rise at 87.5 ns, 21 periods, stopped with a rise at 108.5 ns
*   108.5 to 129    stopped high
*   129 to 145      1 GHz from a fall at 129 ns, 16 periods, stopped with a fall at 145 ns
*   145 to 148.5    stopped low for 3.5 ns, just longer than present's fall at every corner
*   148.5 to 157    1 GHz from a rise at 148.5 ns
vclock clock 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vrun run 0 pwl(0 0 44.7n 0 44.74n 1 67.2n 1 67.24n 0 87.2n 0 87.24n 1 108.7n 1 108.74n 0
+ 128.7n 0 128.74n 1 145.2n 1 145.24n 0 148.2n 0 148.24n 1)
vrest rest 0 pwl(0 0 20n 0 20.04n {vdd} 50n {vdd} 50.04n 0 100n 0 100.04n {vdd} 135n {vdd}
+ 135.04n 0)
bckin ckin_src 0 v = v(run) * v(clock) + (1 - v(run)) * v(rest)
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
xrx pad_d pad_c word_clk dly0 dly1 dly2 dly3 dly4 dly5 dly6 skp q0 q1 q2 q3 q4 q5 q6 q7 ck4 present vddq_rx vdd_rx 0 rx_slice

* divider and switch states as in the lane; clk_rx starts from its own operating point
.ic v(xrx.xdiv2.m)=0 v(xrx.xdiv2.mb)={vdd} v(xrx.xdiv2.s)=0 v(xrx.xdiv2.sb)={vdd}
.ic v(xrx.xdiv4.m)=0 v(xrx.xdiv4.mb)={vdd} v(xrx.xdiv4.s)={vdd} v(xrx.xdiv4.sb)=0
.ic v(xrx.xskip.sync1_m)={vdd} v(xrx.xskip.sync1_s)=0 v(xrx.xskip.sync2_m)={vdd} v(xrx.xskip.sync2_s)=0
.ic v(xrx.xskip.ena_m)={vdd} v(xrx.xskip.ena_s)=0 v(xrx.xskip.enb_m)=0 v(xrx.xskip.enb_s)={vdd}

.control
* idle windows start 5 ns after the run and 10 ns after the pad steps high, so that the threshold
* filters have settled; KLU, as in the lane, takes about a tenth off the run
option noinit klu
tran 20p 157n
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

* ck_out level and its changes between consecutive time points
let above = v(xrx.ckr) gt half
let points = length(above)
let last = points - 1
let before = points - 2
let rising = (above[1,$&last] - above[0,$&before]) gt 0
let falling = (above[0,$&before] - above[1,$&last]) gt 0
let changes = rising + falling
let moments = time[1,$&last]

* idle edges
let idle = ((moments gt 5n) and (moments lt 20n)) or ((moments gt 30n) and (moments lt 45n))
let counted = changes * idle
let idle_edges = mean(counted) * length(counted)

* last pad edge before each stop and first pad edge after it, the pad's own edges lagging the
* source's by about 0.3 ns
let pad_mid = pad_high / 2
meas tran first_edge when v(pad_c)=pad_mid fall=1 td=45n
meas tran stop_low when v(pad_c)=pad_mid fall=1 td=67n
meas tran restart_low when v(pad_c)=pad_mid rise=1 td=87.5n
meas tran stop_high when v(pad_c)=pad_mid rise=1 td=108.5n
meas tran restart_high when v(pad_c)=pad_mid fall=1 td=129n
meas tran stop_short when v(pad_c)=pad_mid fall=1 td=145n
meas tran restart_short when v(pad_c)=pad_mid rise=1 td=148.5n

* edges while stopped, from half a period after the last pad edge, by when ck_out has answered it
* at every corner, to the first pad edge of the restart
* ck_out may fall once where the last pad edge left it high, and must be low at the restart
let stop_from = vector(3)
let stop_to = vector(3)
let stop_from[0] = stop_low + 0.5n
let stop_to[0] = restart_low
let stop_from[1] = stop_high + 0.5n
let stop_to[1] = restart_high
let stop_from[2] = stop_short + 0.5n
let stop_to[2] = restart_short
let stopped_edges = 0
let window = 0
while window < 3
  let window_from = stop_from[window]
  let window_to = stop_to[window]
  let inside = (moments gt window_from) and (moments lt window_to)
  let rises = rising * inside
  let falls = falling * inside
  let rise_count = mean(rises) * length(rises)
  let fall_count = mean(falls) * length(falls)
  meas tran level_from find v(xrx.ckr) at=$&window_from
  meas tran level_to find v(xrx.ckr) at=$&window_to
  let extra_falls = fall_count
  if level_from gt half
    let extra_falls = fall_count - 1
  end
  if extra_falls lt 0
    let extra_falls = 0
  end
  let stopped_edges = stopped_edges + rise_count + extra_falls
  if level_to gt half
    let stopped_edges = stopped_edges + 1
  end
  echo "stop $&window from $&window_from to $&window_to: ck_out rises $&rise_count, falls $&fall_count, level $&level_from to $&level_to"
  let window = window + 1
end

* present's fall after each long stop, its edge, and its pulse in the short stop
meas tran present_low_at when v(present)=half fall=1 td=$&stop_low
meas tran present_high_at when v(present)=half fall=1 td=$&stop_high
meas tran present_short_at when v(present)=half fall=1 td=$&stop_short
meas tran present_short_back when v(present)=half rise=1 td=$&present_short_at
meas tran present_short_min min v(present) from=$&stop_short to=$&present_short_back
let low_level = @vdd_rx[dc] / 10
let high_level = 9 * low_level
meas tran present_edge_start when v(present)=high_level fall=1 td=$&stop_low
meas tran present_edge_end when v(present)=low_level fall=1 td=$&stop_low
let present_fall_low_ns = (present_low_at - stop_low) / 1n
let present_fall_high_ns = (present_high_at - stop_high) / 1n
let present_edge_ps = (present_edge_end - present_edge_start) / 1p
let present_short_low_ns = (present_short_back - present_short_at) / 1n
let present_short_min_mv = 1000 * present_short_min

* forwarded clock periods from the first pad edge of each start to the first ck_out rise from
* which every period is whole
* each start runs for at least 16 periods, so that ten whole periods fit after a start of up to six
let starts = vector(3)
let starts[0] = first_edge
let starts[1] = restart_low
let starts[2] = restart_high
let start_count = vector(3)
let periods = 10
let which = 0
while which < 3
  let start_from = starts[which]
  let start = 1
  let k = 1
  while k < periods
    let next = k + 1
    meas tran rise_k when v(xrx.ckr)=half rise=$&k td=$&start_from
    meas tran fall_k when v(xrx.ckr)=half fall=1 td=$&rise_k
    meas tran rise_next when v(xrx.ckr)=half rise=$&next td=$&start_from
    let high_time = fall_k - rise_k
    let period = rise_next - rise_k
    if (high_time lt 0.4n) or (high_time gt 0.6n) or (period lt 0.9n) or (period gt 1.1n)
      let start = next
    end
    let k = k + 1
  end
  meas tran running when v(xrx.ckr)=half rise=$&start td=$&start_from
  let start_count[which] = (running - start_from) / 1n
  let which = which + 1
end
let start_periods = start_count[0]
let restart_low_periods = start_count[1]
let restart_high_periods = start_count[2]

let idle_pad_pp_mv = 1000 * (idle_pad_low_max - idle_pad_low_min)
if idle_pad_high_max - idle_pad_high_min gt idle_pad_low_max - idle_pad_low_min
  let idle_pad_pp_mv = 1000 * (idle_pad_high_max - idle_pad_high_min)
end
let pad_high_mv = 1000 * pad_high
let idle_current_ua = -1e6 * (vdd_low + vddq_low + vdd_high + vddq_high) / 2
echo "idle_edges = $&idle_edges"
echo "stopped_edges = $&stopped_edges"
echo "start_periods = $&start_periods"
echo "restart_low_periods = $&restart_low_periods"
echo "restart_high_periods = $&restart_high_periods"
echo "present_fall_low_ns = $&present_fall_low_ns"
echo "present_fall_high_ns = $&present_fall_high_ns"
echo "present_edge_ps = $&present_edge_ps"
echo "present_short_low_ns = $&present_short_low_ns"
echo "present_short_min_mv = $&present_short_min_mv"
echo "idle_current_ua = $&idle_current_ua"
echo "idle_pad_pp_mv = $&idle_pad_pp_mv"
echo "pad_high_mv = $&pad_high_mv"
.endc

.end
