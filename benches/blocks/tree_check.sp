tree check: demux12 first stage at 500 MHz with its 250 MHz loads

.param shift=0

.subckt inv a y vdd vss wn=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 nf=1 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends inv

* supplies
vdd_dut vdd_dut 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* 500 MHz clock through an inverter pair
vck ck_src 0 pulse(0 {vdd} 1.98n 40p 40p 960p 2n)
rck ck_src ck_in 50
xck_a ck_in ckb vdd_bench 0 inv wn=1
xck_b ckb ck1 vdd_bench 0 inv wn=2
xck_c ckb ck_lat vdd_bench 0 inv wn=2
cw_ck1 ck1 0 10f
cw_ck_lat ck_lat 0 10f

* 1 Gb/s data, bit j centred on the clock edge at 2 + j ns
* the source carries the complement, the inverter restores it
vdat d_src 0 pwl(0 0 1.48n 0 1.52n {vdd} 2.48n {vdd} 2.52n 0 3.48n 0 3.52n {vdd} 5.48n {vdd} 5.52n 0 10.48n 0 10.52n
+ {vdd} 11.48n {vdd} 11.52n 0 12.48n 0 12.52n {vdd} 16.48n {vdd} 16.52n 0 19.48n 0 19.52n {vdd} 22.48n
+ {vdd} 22.52n 0 23.48n 0 23.52n {vdd} 25.48n {vdd} 25.52n 0 26.48n 0 26.52n {vdd} 28.48n {vdd} 28.52n
+ 0 30.48n 0 30.52n {vdd} 31.48n {vdd} 31.52n 0) td={1n+shift}
rdat d_src d_in 50
xd_a d_in d1 vdd_bench 0 inv wn=0.84
xd_b d_in d_lat vdd_bench 0 inv wn=0.84
cw_d1 d1 0 10f
cw_d_lat d_lat 0 10f

* first stage under test
x1 d1 ck1 a0 a1 vdd_dut 0 demux12
cw_a0 a0 0 10f
cw_a1 a1 0 10f

* divide by two on the falling edge of ck
.ic v(xdiv.m1)=0
xdiv t4b ckb t4 t4b vdd_bench 0 dff
xck4_a t4 ck4b vdd_bench 0 inv wn=0.84
xck4_b ck4b ck4 vdd_bench 0 inv wn=1.26
cw_t4 t4 0 2f
cw_ck4 ck4 0 10f

* second stage
x2a a1 ck4 b10 b11 vdd_bench 0 demux12
x2b a0 ck4 b00 b01 vdd_bench 0 demux12
cw_b10 b10 0 10f
cw_b11 b11 0 10f
cw_b00 b00 0 10f
cw_b01 b01 0 10f

* logic flop inputs
xl10 b10 l10 vdd_bench 0 inv wn=0.42
xl11 b11 l11 vdd_bench 0 inv wn=0.42
xl00 b00 l00 vdd_bench 0 inv wn=0.42
xl01 b01 l01 vdd_bench 0 inv wn=0.42

* lone dlatch on the same data, closing at ck fall
xlat d_lat ck_lat lq lqb vdd_bench 0 dlatch
xlat_next lq ck_lat ln0 ln1 vdd_bench 0 demux12
cw_lq lq 0 10f

.control
set bits = ( 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 )
compose pat values $bits
let nbits = length(pat)

* nominal phase
tran 1p 36n 0 20p
let vh = @vdd_dut[dc] / 2
let vsup = @vdd_dut[dc]

meas tran idut avg i(vdd_dut) from=4n to=36n
let power = -idut * vsup * 1e6
echo "power_uw = $&power"

* first stage and lone latch bits
let wrong = 0
let checked = 0
let k = 1
while k le 15
  let j1 = 2 * k
  let ts = (3 + 2 * k) * 1e-9
  meas tran v1 find v(a1) at=$&ts
  meas tran v0 find v(a0) at=$&ts
  let wrong = wrong + abs((v1 gt vh) - pat[j1]) + abs((v0 gt vh) - pat[j1 - 1])
  let checked = checked + 2
  let k = k + 1
end

* second stage, from the first rising edge of ck4
meas tran t4 when v(ck4)=$&vh rise=1 td=4n
let m = floor((t4 - 3e-9) / 2e-9 + 0.5)
if m lt 3
  let m = m + 2
end
while 2 * m le nbits - 1
  let ts = (5 + 2 * m) * 1e-9
  meas tran w11 find v(b11) at=$&ts
  meas tran w10 find v(b10) at=$&ts
  meas tran w01 find v(b01) at=$&ts
  meas tran w00 find v(b00) at=$&ts
  let wrong = wrong + abs((w11 gt vh) - pat[2 * m]) + abs((w10 gt vh) - pat[2 * m - 2])
  let wrong = wrong + abs((w01 gt vh) - pat[2 * m - 1]) + abs((w00 gt vh) - pat[2 * m - 3])
  let checked = checked + 4
  let m = m + 2
end
echo "wrong_bits = $&wrong"
echo "checked_bits = $&checked"

* clock to output, worst edge
let cq1 = 0
let cq0 = 0
let lcq = 0
let ldq = 0
let k = 2
while k le 15
  let tw = (1.75 + 2 * k) * 1e-9
  meas tran tck when v(ck1)=$&vh rise=1 td=$&tw
  if pat[2 * k] ne pat[2 * k - 2]
    meas tran tq when v(a1)=$&vh cross=1 td=$&tck
    let cq1 = max(cq1, tq - tck)
  end
  if pat[2 * k - 1] ne pat[2 * k - 3]
    meas tran tq when v(a0)=$&vh cross=1 td=$&tck
    let cq0 = max(cq0, tq - tck)
  end
  meas tran tcl when v(ck_lat)=$&vh rise=1 td=$&tw
  if pat[2 * k] ne pat[2 * k - 1]
    meas tran tq when v(lq)=$&vh cross=1 td=$&tcl
    let lcq = max(lcq, tq - tcl)
  end
  if pat[2 * k + 1] ne pat[2 * k]
    let tw = (2.25 + 2 * k) * 1e-9
    meas tran tdl when v(d_lat)=$&vh cross=1 td=$&tw
    meas tran tq when v(lq)=$&vh cross=1 td=$&tdl
    let ldq = max(ldq, tq - tdl)
  end
  let k = k + 1
end
let cq1 = cq1 * 1e12
let cq0 = cq0 * 1e12
let lcq = lcq * 1e12
let ldq = ldq * 1e12
echo "ck_to_q1_ps = $&cq1"
echo "ck_to_q0_ps = $&cq0"
echo "dlatch_ck_to_q_ps = $&lcq"
echo "dlatch_d_to_q_ps = $&ldq"
destroy all

* setup and hold search, bisection on the data shift
* a capture fails when its sampled bit is wrong, and the result is the
* data to clock offset at the pins in the closest failing run
foreach side 1 -1
  foreach path 1 2 3
    if $path eq 1
      set qn = a1
      set cn = ck1
      set dn = d1
      set j0 = 2
      set nc = 5
      set toff = 3e-9
      set setup_name = setup_rise_ps
      set hold_name = hold_rise_ps
    end
    if $path eq 2
      set qn = a0
      set cn = ck1
      set dn = d1
      set j0 = 1
      set nc = 5
      set toff = 4e-9
      set setup_name = setup_fall_ps
      set hold_name = hold_fall_ps
    end
    if $path eq 3
      set qn = lq
      set cn = ck_lat
      set dn = d_lat
      set j0 = 1
      set nc = 6
      set toff = 2.7e-9
      set setup_name = dlatch_setup_ps
      set hold_name = dlatch_hold_ps
    end
    set lo = 0.25e-9
    set hi = 0.6e-9
    set result = 0
    repeat 8
      let mid = ($lo + $hi) / 2
      let sh = $side * mid
      alterparam shift = $&sh
      reset
      tran 1p 14n 0 20p
      let vh = @vdd_dut[dc] / 2
      let mid = ($lo + $hi) / 2
      let sh = $side * mid
      let nfail = 0
      let worst = -1
      let i = 0
      while i lt $nc
        let j = $j0 + 2 * i
        let ts = j * 1e-9 + $toff
        meas tran vq find v($qn) at=$&ts
        if abs((vq gt vh) - pat[j]) gt 0.5
          let nfail = nfail + 1
          if $side gt 0
            let jj = j - 1
            let tw = (1.25 + j) * 1e-9 + sh
          else
            let jj = j + 1
            let tw = (2.25 + j) * 1e-9 + sh
          end
          if pat[jj] ne pat[j]
            let tc0 = (1.75 + j) * 1e-9
            meas tran tc when v($cn)=$&vh cross=1 td=$&tc0
            meas tran tx when v($dn)=$&vh cross=1 td=$&tw
            let worst = max(worst, $side * (tc - tx))
          end
        end
        let i = i + 1
      end
      if nfail gt 0
        set hi = "$&mid"
        set result = "$&worst"
      else
        set lo = "$&mid"
      end
      destroy all
    end
    let result = $result * 1e12
    if $side gt 0
      echo "$setup_name = $&result"
    else
      echo "$hold_name = $&result"
    end
  end
end
.endc

.end
