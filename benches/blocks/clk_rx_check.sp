clk_rx check: 1 GHz forwarded clock at the pad to ck_out

.param swing=1
.param vhigh={0.46*vddq*swing}

* received clock, 0.23 V at typical
* 0.46 vddq gives the received swing, and 25 ohm is the driver and termination in parallel
vdd vdd 0 {vdd}
vsrc src 0 pulse(0 {vhigh} 0 70p 70p 430p 1n)
rsrc src pad 25
cpad pad 0 150f
xdut pad ck_out present vdd 0 clk_rx

* real next stages on their own supply, shortest code
vload vload 0 {vdd}
xline ck_out line_out 0 0 0 0 0 0 0 vload 0 deskew_line
xbuf line_out ck ckb vload 0 clk_buf

* measurement thresholds
vpadmid padmid 0 {vhigh/2}
vhalf half 0 {vdd/2}

.control
let results = vector(6)
let powers = vector(3)
let edges = vector(6)
let index = 0
* nominal, 20% smaller and 20% larger pad swing
foreach scale 1 0.8 1.2
  alterparam swing = $scale
  reset
  tran 5p 29n

  meas tran padrise when v(pad)=v(padmid) rise=1 td=26n
  meas tran rise1 when v(ck_out)=v(half) rise=1 td=$&padrise
  meas tran fall1 when v(ck_out)=v(half) fall=1 td=$&rise1
  meas tran rise2 when v(ck_out)=v(half) rise=1 td=$&fall1
  meas tran low20 when v(ck_out)={0.2*vdd} rise=1 td=$&fall1
  meas tran high80 when v(ck_out)={0.8*vdd} rise=1 td=$&fall1
  meas tran high80f when v(ck_out)={0.8*vdd} fall=1 td=$&rise1
  meas tran low20f when v(ck_out)={0.2*vdd} fall=1 td=$&rise1

  let period = rise2 - rise1
  let high = fall1 - rise1
  let delay = rise1 - padrise
  let edges[index] = 1e12*(high80 - low20)
  let edges[index+1] = 1e12*(low20f - high80f)
  let results[index] = 100*(high/period - 0.5)
  let results[index+1] = 1e12*delay

  meas tran supply avg i(vdd) from=26n to=28n
  let powers[index/2] = -1000*supply*mean(v(vdd))
  let index = index + 2
end

let power = powers[0]
let rise_time = edges[0]
let fall_time = edges[1]
let duty_error = results[0]
let delay = results[1]
let duty_error_small = results[2]
let delay_small = results[3]
let duty_error_large = results[4]
let delay_large = results[5]
echo "duty_error_pct = $&duty_error"
echo "delay_ps = $&delay"
echo "power_mw = $&power"
echo "rise_20_80_ps = $&rise_time"
echo "fall_80_20_ps = $&fall_time"
echo "duty_error_small_pct = $&duty_error_small"
echo "delay_small_ps = $&delay_small"
echo "duty_error_large_pct = $&duty_error_large"
echo "delay_large_ps = $&delay_large"
.endc
.end
