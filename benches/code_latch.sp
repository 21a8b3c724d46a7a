code_latch: spread of the deskew code bits at the line across the 63/64 carry

.include $ROOT/spice/deskew_line.sp

vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}

* word clock, 125 MHz from the logic through 500 ohm, rising at 4.05 ns + 8k
vword word_src 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rword word_src word_clk 500
cw_word_clk word_clk 0 20f

* code from the logic, 63 then 64, 63, ... on each word clock, through 1 kohm and 200 um of route.
* cycles 0 to 3 change late in the window (bits 0 to 5 at 3.15 to 3.20 ns after the rise), cycles 4 to 7
* early (from 0.5 ns), and bit 6 runs 300 ps ahead of the others or 300 ps behind them in turn
vdin0 din0_src 0 pwl(0.000n {vdd} 7.140n {vdd} 7.260n 0 15.140n 0 15.260n {vdd} 23.140n {vdd} 23.260n 0 31.140n 0 31.260n {vdd} 36.840n {vdd} 36.960n 0 44.490n 0 44.610n {vdd} 52.490n {vdd} 52.610n 0 60.840n 0 60.960n {vdd})
vdin1 din1_src 0 pwl(0.000n {vdd} 7.150n {vdd} 7.270n 0 15.150n 0 15.270n {vdd} 23.150n {vdd} 23.270n 0 31.150n 0 31.270n {vdd} 36.850n {vdd} 36.970n 0 44.500n 0 44.620n {vdd} 52.500n {vdd} 52.620n 0 60.850n 0 60.970n {vdd})
vdin2 din2_src 0 pwl(0.000n {vdd} 7.160n {vdd} 7.280n 0 15.160n 0 15.280n {vdd} 23.160n {vdd} 23.280n 0 31.160n 0 31.280n {vdd} 36.860n {vdd} 36.980n 0 44.510n 0 44.630n {vdd} 52.510n {vdd} 52.630n 0 60.860n 0 60.980n {vdd})
vdin3 din3_src 0 pwl(0.000n {vdd} 7.170n {vdd} 7.290n 0 15.170n 0 15.290n {vdd} 23.170n {vdd} 23.290n 0 31.170n 0 31.290n {vdd} 36.870n {vdd} 36.990n 0 44.520n 0 44.640n {vdd} 52.520n {vdd} 52.640n 0 60.870n 0 60.990n {vdd})
vdin4 din4_src 0 pwl(0.000n {vdd} 7.180n {vdd} 7.300n 0 15.180n 0 15.300n {vdd} 23.180n {vdd} 23.300n 0 31.180n 0 31.300n {vdd} 36.880n {vdd} 37.000n 0 44.530n 0 44.650n {vdd} 52.530n {vdd} 52.650n 0 60.880n 0 61.000n {vdd})
vdin5 din5_src 0 pwl(0.000n {vdd} 7.190n {vdd} 7.310n 0 15.190n 0 15.310n {vdd} 23.190n {vdd} 23.310n 0 31.190n 0 31.310n {vdd} 36.890n {vdd} 37.010n 0 44.540n 0 44.660n {vdd} 52.540n {vdd} 52.660n 0 60.890n 0 61.010n {vdd})
vdin6 din6_src 0 pwl(0.000n 0 6.840n 0 6.960n {vdd} 15.490n {vdd} 15.610n 0 23.490n 0 23.610n {vdd} 30.840n {vdd} 30.960n 0 36.490n 0 36.610n {vdd} 44.840n {vdd} 44.960n 0 52.840n 0 52.960n {vdd} 60.490n {vdd} 60.610n 0)
rdin0 din0_src din0 1k
rdin1 din1_src din1 1k
rdin2 din2_src din2 1k
rdin3 din3_src din3 1k
rdin4 din4_src din4 1k
rdin5 din5_src din5 1k
rdin6 din6_src din6 1k
cw_din0 din0 0 20f
cw_din1 din1 0 20f
cw_din2 din2 0 20f
cw_din3 din3 0 20f
cw_din4 din4 0 20f
cw_din5 din5 0 20f
cw_din6 din6 0 20f

xdut word_clk din0 din1 din2 din3 din4 din5 din6 dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd 0 code_latch

* deskew line as the load, its clock held low
vin in_src 0 0
rin in_src in 1k
xline in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd_line 0 deskew_line
cw_out out 0 5f

.control
save v(word_clk) v(din0) v(din1) v(din2) v(din3) v(din4) v(din5) v(din6)
+ v(dly0) v(dly1) v(dly2) v(dly3) v(dly4) v(dly5) v(dly6) v(vdd)
* KLU with 10 ps steps at most halves the run against the default solver with 5 ps steps, and
* moved the spread at typical from 1.92 to 1.86 ps
option klu
tran 1p 66n 0 10p

meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* each cycle: every bit's crossing at the line after the rise, and every input's
let spread_max = 0
let margin_min = 1e6
let k = 0
while k < 8
  let t_rise = 3.9n + 8n*k
  meas tran t_up when v(word_clk)=$&half rise=1 td=$&t_rise
  meas tran t_down when v(word_clk)=$&half fall=1 td=$&t_up
  let out_first = 1
  let out_last = 0
  let in_last = 0
  foreach bit 0 1 2 3 4 5 6
    meas tran t_out when v(dly$bit)=$&half cross=1 td=$&t_up
    meas tran t_in when v(din$bit)=$&half cross=1 td=$&t_up
    let out_first = min(out_first, t_out)
    let out_last = max(out_last, t_out)
    let in_last = max(in_last, t_in)
  end
  let spread = (out_last - out_first)*1e12
  let margin = (t_down - in_last)*1e12
  let delay = (out_first - t_down)*1e12
  echo "cycle $&k: spread $&spread ps, setup margin $&margin ps, word_clk fall to first bit $&delay ps"
  let spread_max = max(spread_max, spread)
  let margin_min = min(margin_min, margin)
  let k = k + 1
end

echo "spread_ps = $&spread_max"
echo "setup_margin_ps = $&margin_min"
.endc

.end
