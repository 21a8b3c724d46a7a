deskew line, delay of every code at one corner

* each code is held for 6 ns because the line holds up to 4 ns of edges at slow,
* and only an edge that enters and leaves under a single code is measured.
* code 0 is held twice as long to let the line settle from power-up. A run can take the codes
* from first on, so that the line can be measured in parts side by side
.param hold=6n
.param first=0 codes=128
.csparam first={first}
.csparam codes={codes}
.csparam tstop={(codes+2)*hold}

vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}

* 1 GHz clock through a clk_rx-like inverter pair
vclk clk 0 pulse(0 {vdd} 0.25n 40p 40p 460p 1n)
rclk clk clk_s 50
xn_a clk_a clk_s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_a clk_a clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_b in clk_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_b in clk_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_in in 0 2f

* code counter, one code per hold period after the first, from code first; each bit starts at its
* level in first and changes at the first code after that carries into it
vd0 d0 0 pulse({vdd*(first-2*floor(first/2))} {vdd*(1-(first-2*floor(first/2)))} {2*hold-20p} 40p 40p {hold-40p} {2*hold})
vd1 d1 0 pulse({vdd*(floor(first/2)-2*floor(first/4))} {vdd*(1-(floor(first/2)-2*floor(first/4)))} {(2-(first-2*floor(first/2))+1)*hold-20p} 40p 40p {2*hold-40p} {4*hold})
vd2 d2 0 pulse({vdd*(floor(first/4)-2*floor(first/8))} {vdd*(1-(floor(first/4)-2*floor(first/8)))} {(4-(first-4*floor(first/4))+1)*hold-20p} 40p 40p {4*hold-40p} {8*hold})
vd3 d3 0 pulse({vdd*(floor(first/8)-2*floor(first/16))} {vdd*(1-(floor(first/8)-2*floor(first/16)))} {(8-(first-8*floor(first/8))+1)*hold-20p} 40p 40p {8*hold-40p} {16*hold})
vd4 d4 0 pulse({vdd*(floor(first/16)-2*floor(first/32))} {vdd*(1-(floor(first/16)-2*floor(first/32)))} {(16-(first-16*floor(first/16))+1)*hold-20p} 40p 40p {16*hold-40p} {32*hold})
vd5 d5 0 pulse({vdd*(floor(first/32)-2*floor(first/64))} {vdd*(1-(floor(first/32)-2*floor(first/64)))} {(32-(first-32*floor(first/32))+1)*hold-20p} 40p 40p {32*hold-40p} {64*hold})
vd6 d6 0 pulse({vdd*(floor(first/64)-2*floor(first/128))} {vdd*(1-(floor(first/64)-2*floor(first/128)))} {(64-(first-64*floor(first/64))+1)*hold-20p} 40p 40p {64*hold-40p} {128*hold})
rd0 d0 dly0 1k
rd1 d1 dly1 1k
rd2 d2 dly2 1k
rd3 d3 dly3 1k
rd4 d4 dly4 1k
rd5 d5 dly5 1k
rd6 d6 dly6 1k

xdut in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd_line 0 deskew_line

* clk_buf input and wire
xn_l out_b out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_l out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out out 0 5f
cw_out_b out_b 0 2f

.control
save v(in) v(out) v(vdd) i(vline) v(xdut.s6) v(xdut.s12) v(xdut.s18) v(xdut.s24) v(xdut.s30)
* KLU gave every code's delay at typical to the 0.01 ps printed, in a seventh less time
option klu
tran 10p $&tstop

meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2
let hold = 6n
let rise_ps = vector(codes)*0
let fall_ps = vector(codes)*0

* each edge is followed through five inner taps, so no segment holds a whole period
let c = 0
while c < codes
  let t_start = (c + 1)*hold + 1.1n
  meas tran t_in when v(in)=$&half rise=1 td=$&t_start
  let t_at = t_in
  foreach tap xdut.s6 xdut.s12 xdut.s18 xdut.s24 xdut.s30
    meas tran t_next when v($tap)=$&half fall=1 td=$&t_at
    let t_at = t_next
  end
  meas tran t_next when v(out)=$&half rise=1 td=$&t_at
  let rise_ps[c] = (t_next - t_in)*1e12

  meas tran t_in when v(in)=$&half fall=1 td=$&t_start
  let t_at = t_in
  foreach tap xdut.s6 xdut.s12 xdut.s18 xdut.s24 xdut.s30
    meas tran t_next when v($tap)=$&half rise=1 td=$&t_at
    let t_at = t_next
  end
  meas tran t_next when v(out)=$&half fall=1 td=$&t_at
  let fall_ps[c] = (t_next - t_in)*1e12
  let c = c + 1
end

* steps and linearity
let range_rise = rise_ps[codes-1] - rise_ps[0]
let range_fall = fall_ps[codes-1] - fall_ps[0]
let lsb_rise = range_rise/(codes-1)
let lsb_fall = range_fall/(codes-1)
let step_max = 0
let dnl_max = 0
let falling_codes = 0
let c = 1
while c < codes
  let step_rise = rise_ps[c] - rise_ps[c-1]
  let step_fall = fall_ps[c] - fall_ps[c-1]
  let step_max = max(step_max, max(abs(step_rise), abs(step_fall)))
  let dnl_max = max(dnl_max, max(abs(step_rise - lsb_rise), abs(step_fall - lsb_fall)))
  if step_rise < 0 or step_fall < 0
    let falling_codes = falling_codes + 1
  end
  let c = c + 1
end
let range_min = min(range_rise, range_fall)
* time left in each hold after the slowest measured edge has left the line
let hold_margin = hold*1e12 - 1100 - max(rise_ps[codes-1], fall_ps[codes-1])
let delay_first = max(rise_ps[0], fall_ps[0])

* line power at code 64, clock running, in the run that holds it
let mid = 64 - first
if mid >= 0 and mid < codes
  let t_from = (mid + 1)*hold + 1n
  let t_to = (mid + 2)*hold - 1n
  meas tran line_current avg i(vline) from=$&t_from to=$&t_to
  let power_uw = -line_current*supply*1e6
  echo "power_mid_uw = $&power_uw"
end

* per-code delays
let c = 0
while c < codes
  let r = rise_ps[c]
  let f = fall_ps[c]
  let n = first + c
  echo "code $&n rise $&r ps fall $&f ps"
  let c = c + 1
end
echo "delay_step_ps = $&step_max"
echo "delay_range_ps = $&range_min"
echo "delay_min_ps = $&delay_first"
echo "nonmonotonic_codes = $&falling_codes"
echo "dnl_max_ps = $&dnl_max"
echo "code_hold_margin_ps = $&hold_margin"
.endc

.end
