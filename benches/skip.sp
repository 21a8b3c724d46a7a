skip bench: ck2s slip and shortest phase over skp toggles

vdd vdd 0 {vdd}
vss vss 0 0

* clock source and buffer
vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p 0.46n 1n)
rck ck_src ck_in 50
xbuf ck_in ck ckb vdd vss clk_buf
* two slicers, the retiming latch and wire on ck besides div2; each slicer's 32 um tail takes
* 38 fF of charge from its clock at typical
cload_ck ck vss 52f
cload_ckb ckb vss 57f

* divider and switch, with the rx_slice wire on their outputs
xdiv ck ckb ck2 ck2b vdd vss div2
xsel ck2 ck2b skp ck2s vdd vss skip_sel
cw_ck2 ck2 vss 4f
cw_ck2b ck2b vss 4f
cw_ck2s ck2s vss 25f

* first demux stage on ck2s, the ck4 divider behind a buffer on ck2s_n
vdata data_src 0 0
rdata data_src data 1k
xdm_even data ck2s qe0 qe1 vdd vss demux12
xdm_odd data ck2s qo0 qo1 vdd vss demux12
xbuf2 ck2s ck2s_p ck2s_n vdd vss clk_buf
cload_ck2s_p ck2s_p vss 2f
cw_ck2s_n ck2s_n vss 6f
xdiv4 ck2s_n ck2s_p ck4 ck4b vdd vss div2
cload_ck4 ck4 vss 40f
cload_ck4b ck4b vss 5f

* skp from logic, rising and falling in turn
* toggle k crosses at 10 + 12k + phase ns, and ck2 rises near phase 0.81, 0.88 and 0.99 at fast,
* typical and slow.
* phases 0.20 0.50 0.825 0.796 1.20 1.50 0.889 0.861 1.65 1.65 0.950 0.923, where the pairs
* 0.825 0.796, 0.889 0.861 and 0.950 0.923 sit within 1 ps of the synchroniser sampling point at
* fast, typical and slow, for a rising and a falling skp. the other phases stay 100 ps clear of
* every ck2 edge. the points move with ck2's timing, its load and the skip_sel sizes, so the
* phases must be set again after any of them changes. each point was found by moving one toggle
* in a copy of this deck until sync1 moved a whole ck2 period later.
vskp skp_src 0 pwl(0 0 10.180n 0 10.220n {vdd} 22.480n {vdd} 22.520n 0 34.805n 0 34.845n {vdd}
+ 46.776n {vdd} 46.816n 0 59.180n 0 59.220n {vdd} 71.480n {vdd} 71.520n 0 82.869n 0 82.909n {vdd}
+ 94.841n {vdd} 94.881n 0 107.630n 0 107.670n {vdd} 119.630n {vdd} 119.670n 0 130.930n 0
+ 130.970n {vdd} 142.903n {vdd} 142.943n 0)
rskp skp_src skp 1k

* start state: ck low, ck2 low, skp low, ena set, ck2s_n high
.ic v(xdiv.m)=0 v(xdiv.mb)={vdd} v(xdiv.s)=0 v(xdiv.sb)={vdd}
.ic v(xsel.sync1_m)={vdd} v(xsel.sync1_s)=0 v(xsel.sync2_m)={vdd} v(xsel.sync2_s)=0
.ic v(xsel.ena_m)={vdd} v(xsel.ena_s)=0 v(xsel.enb_m)=0 v(xsel.enb_s)={vdd}
.ic v(xdiv4.m)=0 v(xdiv4.mb)={vdd} v(xdiv4.s)={vdd} v(xdiv4.sb)=0

.control
save v(vdd) v(ck) v(skp) v(ck2s) v(ck2) v(ck2b)
* KLU with 20 ps steps at most runs in half the time of the default solver with 10 ps steps;
* at typical it moved ck2s's delay by 0.7 ps, its edges by up to 1.7 ps and the crossing skew
* by 0.1 ps
option klu
tran 10p 165n 0 20p

* crossings of ck2s, skp, ck2 and ck2b
let half = v(vdd)[0] / 2
let tv = time
let yv = v(ck2s)
let sv = v(skp)
let av = v(ck2)
let bv = v(ck2b)
let points = length(tv)
let rise_t = vector(200)
let cross_t = vector(400)
let skp_t = vector(50)
let ck2_rise_t = vector(200)
let ck2_fall_t = vector(200)
let ck2b_rise_t = vector(200)
let ck2b_fall_t = vector(200)
let rises = 0
let crossings = 0
let toggles = 0
let ck2_rises = 0
let ck2_falls = 0
let ck2b_rises = 0
let ck2b_falls = 0
let i = 1
while i < points
  let y0 = yv[i-1] - half
  let y1 = yv[i] - half
  if y0 * y1 lt 0
    let tc = tv[i-1] + y0 * (tv[i] - tv[i-1]) / (y0 - y1)
    let cross_t[crossings] = tc
    let crossings = crossings + 1
    if y1 gt 0
      let rise_t[rises] = tc
      let rises = rises + 1
    end
  end
  let s0 = sv[i-1] - half
  let s1 = sv[i] - half
  if s0 * s1 lt 0
    let skp_t[toggles] = tv[i-1] + s0 * (tv[i] - tv[i-1]) / (s0 - s1)
    let toggles = toggles + 1
  end
  let a0 = av[i-1] - half
  let a1 = av[i] - half
  if a0 * a1 lt 0
    let ta = tv[i-1] + a0 * (tv[i] - tv[i-1]) / (a0 - a1)
    if a1 gt 0
      let ck2_rise_t[ck2_rises] = ta
      let ck2_rises = ck2_rises + 1
    else
      let ck2_fall_t[ck2_falls] = ta
      let ck2_falls = ck2_falls + 1
    end
  end
  let b0 = bv[i-1] - half
  let b1 = bv[i] - half
  if b0 * b1 lt 0
    let tb = tv[i-1] + b0 * (tv[i] - tv[i-1]) / (b0 - b1)
    if b1 gt 0
      let ck2b_rise_t[ck2b_rises] = tb
      let ck2b_rises = ck2b_rises + 1
    else
      let ck2b_fall_t[ck2b_falls] = tb
      let ck2b_falls = ck2b_falls + 1
    end
  end
  let i = i + 1
end

* shortest phase
let min_pulse = 1
let j = 1
while j < crossings
  let width = cross_t[j] - cross_t[j-1]
  if width lt min_pulse
    let min_pulse = width
  end
  let j = j + 1
end
let min_pulse_ns = min_pulse * 1e9

* slip of each toggle, from the stretched periods before the next toggle
* a toggle with no stretch prints 0 and one with two prints about 4
let skips_seen = 0
let k = 0
while k lt toggles
  let start = skp_t[k]
  let stop = tv[points-1]
  if k lt toggles - 1
    let stop = skp_t[k+1]
  end
  let extra = 0
  let j = 1
  while j < rises
    let period = rise_t[j] - rise_t[j-1]
    if (period gt 2.5e-9) and (rise_t[j] gt start) and (rise_t[j] le stop)
      let extra = extra + period - 2e-9
      let skips_seen = skips_seen + 1
      let latency_ns = (rise_t[j] - start) * 1e9
      echo "latency_ns = $&latency_ns"
    end
    let j = j + 1
  end
  let slip_ui = extra / 0.5e-9
  echo "slip_ui = $&slip_ui"
  let k = k + 1
end

* ck rise to ck2s rise, on ck2 before the first toggle and on ck2b before the second
let m = 0
while m lt 2
  let pick = 0
  let j = 0
  while j < rises
    if rise_t[j] lt skp_t[m]
      let pick = rise_t[j]
    end
    let j = j + 1
  end
  let td_ck = pick - 0.95e-9
  meas tran ck_rise_time when v(ck)=$&half rise=1 td=$&td_ck
  let ck2s_delay_ps = (pick - ck_rise_time) * 1e12
  echo "ck2s_delay_ps = $&ck2s_delay_ps"
  let m = m + 1
end

* ck2s edges, 20-80%, in steady running before the first toggle
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran ck2s_rise trig v(ck2s) val=$&low rise=1 td=4n targ v(ck2s) val=$&high rise=1 td=4n
meas tran ck2s_fall trig v(ck2s) val=$&high fall=1 td=4n targ v(ck2s) val=$&low fall=1 td=4n
let ck2s_rise_ps = ck2s_rise * 1e12
let ck2s_fall_ps = ck2s_fall * 1e12
echo "ck2s_rise_ps = $&ck2s_rise_ps"
echo "ck2s_fall_ps = $&ck2s_fall_ps"

* ck2 against ck2b at the skip_sel inputs, past the first two ck2 periods and before the last one
* each ck2 edge takes the nearest opposite ck2b edge, searched forward from the last one; an edge
* in the last period can have its partner beyond the run's end
let settle = 4e-9
let run_end = tv[points - 1] - 2e-9
let skew_max = 0
let skew_edges = 0
let pass = 0
while pass < 2
  if pass eq 0
    let edge_t = ck2_rise_t
    let edges = ck2_rises
    let other_t = ck2b_fall_t
    let others = ck2b_falls
  else
    let edge_t = ck2_fall_t
    let edges = ck2_falls
    let other_t = ck2b_rise_t
    let others = ck2b_rises
  end
  let p = 0
  let j = 0
  while j < edges
    let te = edge_t[j]
    while (p < others - 1) and (abs(other_t[p+1] - te) le abs(other_t[p] - te))
      let p = p + 1
    end
    if (te gt settle) and (te lt run_end)
      let skew = abs(other_t[p] - te)
      if skew gt skew_max
        let skew_max = skew
      end
      let skew_edges = skew_edges + 1
    end
    let j = j + 1
  end
  let pass = pass + 1
end
let ck2_skew_ps = skew_max * 1e12
if skew_edges gt 0
  echo "ck2_skew_ps = $&ck2_skew_ps"
else
  echo "no ck2 edge after the first two periods, so ck2_skew_ps is not printed"
end

let skips_applied = toggles
echo "skips_applied = $&skips_applied"
echo "skips_seen = $&skips_seen"
echo "min_pulse_ns = $&min_pulse_ns"
.endc
.end
