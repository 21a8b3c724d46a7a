clk_buf check: complementary clocks at 1 GHz and 500 MHz

.param period=1n

vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}
vsrc src 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
xdn drive src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp drive src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdut drive ck ckb vbuf 0 clk_buf

* two strongarm clock inputs, a latch and div2 a side, with wire
cck ck 0 40f
cckb ckb 0 40f

vhalf half 0 {vdd/2}

.control
let results = vector(12)
let index = 0
foreach length 1n 2n
  alterparam period = $length
  reset
  tran 2p 14n

  meas tran inrise when v(drive)=v(half) rise=1 td=10n
  meas tran infall when v(drive)=v(half) fall=1 td=$&inrise
  meas tran ckrise when v(ck)=v(half) rise=1 td=$&inrise
  meas tran ckfall when v(ck)=v(half) fall=1 td=$&ckrise
  meas tran ckrise2 when v(ck)=v(half) rise=1 td=$&ckfall
  let before_rise = ckrise - 100p
  let before_fall = ckfall - 100p
  meas tran ckbfall when v(ckb)=v(half) fall=1 td=$&before_rise
  meas tran ckbrise when v(ckb)=v(half) rise=1 td=$&before_fall
  meas tran supply avg i(vbuf) from=10n to=12n

  let cycle = ckrise2 - ckrise
  let results[index] = 1e12*(ckbfall - ckrise)
  let results[index+1] = 1e12*(ckbrise - ckfall)
  let results[index+2] = 1e12*(ckrise - inrise)
  let results[index+3] = 100*((ckfall - ckrise)/cycle - 0.5)
  let results[index+4] = -1000*supply*mean(v(vbuf))
  let results[index+5] = 100*((infall - inrise)/cycle - 0.5)
  let index = index + 6
end

let skew_rise = results[0]
let skew_fall = results[1]
let delay = results[2]
let duty_error = results[3]
let power = results[4]
let input_duty_error = results[5]
let skew_rise_500 = results[6]
let skew_fall_500 = results[7]
let delay_500 = results[8]
let duty_error_500 = results[9]
let power_500 = results[10]
let input_duty_error_500 = results[11]
* 20-80% edges where the chains split, inverter (inb) and pass gate (b0), from the last run
let low = 0.4*mean(v(half))
let high = 1.6*mean(v(half))
set low = $&low
set high = $&high
meas tran inb_rise trig v(xdut.inb) val=$low rise=1 td=10n targ v(xdut.inb) val=$high rise=1 td=10n
meas tran inb_fall trig v(xdut.inb) val=$high fall=1 td=10n targ v(xdut.inb) val=$low fall=1 td=10n
meas tran b0_rise trig v(xdut.b0) val=$low rise=1 td=10n targ v(xdut.b0) val=$high rise=1 td=10n
meas tran b0_fall trig v(xdut.b0) val=$high fall=1 td=10n targ v(xdut.b0) val=$low fall=1 td=10n
let split_inb_rise = 1e12*inb_rise
let split_inb_fall = 1e12*inb_fall
let split_b0_rise = 1e12*b0_rise
let split_b0_fall = 1e12*b0_fall

echo "skew_rise_ps = $&skew_rise"
echo "skew_fall_ps = $&skew_fall"
echo "delay_ps = $&delay"
echo "duty_error_pct = $&duty_error"
echo "power_mw = $&power"
echo "input_duty_error_pct = $&input_duty_error"
echo "skew_rise_500_ps = $&skew_rise_500"
echo "skew_fall_500_ps = $&skew_fall_500"
echo "delay_500_ps = $&delay_500"
echo "duty_error_500_pct = $&duty_error_500"
echo "power_500_mw = $&power_500"
echo "input_duty_error_500_pct = $&input_duty_error_500"
echo "split_inb_rise_ps = $&split_inb_rise"
echo "split_inb_fall_ps = $&split_inb_fall"
echo "split_b0_rise_ps = $&split_b0_rise"
echo "split_b0_fall_ps = $&split_b0_fall"
.endc
.end
