deskew line, clock phases while the code crosses the 63 to 64 carry

* the code cycles 63, 64, 63, 62, 63 with a change every 6.03125 ns, so each
* kind of change slides 125 ps against the clock per cycle and eight cycles cover the whole period
.param step=6.03125n first=8n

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

* code 63 at start, then 64, 63, 62, 63 repeating
vd_low d_low 0 pulse({vdd} 0 {first-20p} 40p 40p {step-40p} {2*step})
vd_mid d_mid 0 pulse({vdd} 0 {first-20p} 40p 40p {step-40p} {4*step})
vd_top d_top 0 pulse(0 {vdd} {first-20p} 40p 40p {step-40p} {4*step})
rd0 d_low dly0 1k
rd1 d_mid dly1 1k
rd2 d_mid dly2 1k
rd3 d_mid dly3 1k
rd4 d_mid dly4 1k
rd5 d_mid dly5 1k
rd6 d_top dly6 1k

xdut in out dly0 dly1 dly2 dly3 dly4 dly5 dly6 vdd_line 0 deskew_line

* clk_buf input and wire
xn_l out_b out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_l out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_out out 0 5f
cw_out_b out_b 0 2f

.control
save v(out) v(vdd) v(dly6)
tran 10p 202n

meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* every phase at out once the line is full
let t_settled = 5n
let t_change = 8n
let phase_min = 1
let phase_max = 0
let phase_steady = 1
let t_worst = 0
meas tran t_last when v(out)=$&half cross=1 td=$&t_settled
let t_from = t_last
let n = 0
while t_from < 200n
  meas tran t_next when v(out)=$&half cross=1 td=$&t_from
  let phase = t_next - t_last
  if t_next < t_change
    let phase_steady = min(phase_steady, phase)
  end
  let phase_max = max(phase_max, phase)
  if phase < phase_min
    let phase_min = phase
    let t_worst = t_last
  end
  let t_last = t_next
  let t_from = t_next + 5p
  let n = n + 1
end

let min_phase = phase_min*1e12
let loss = 500 - min_phase
let steady = phase_steady*1e12
let worst_ns = t_worst*1e9
let longest = phase_max*1e12
echo "phases counted $&n, shortest starts at $&worst_ns ns"
echo "steady_phase_ps = $&steady"
echo "max_phase_ps = $&longest"
echo "min_phase_ps = $&min_phase"
echo "phase_loss_ps = $&loss"
.endc

.end
