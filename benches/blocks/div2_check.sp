div2 check: delay, q/qb skew and power at 1 GHz and 500 MHz

.param period=1n

vdd vdd 0 {vdd}
vss vss 0 0
vdut1 vdut1 0 {vdd}
vdut2 vdut2 0 {vdd}

* ck2 divider at 1 GHz, loaded by skip_sel
vck1 src1 0 pulse(0 {vdd} 0.5n 40p 40p {period/2-40p} {period})
rck1 src1 in1 50
xbuf1 in1 ck1 ckb1 vdd vss clk_buf
cload_ck1 ck1 vss 35f
cload_ckb1 ckb1 vss 40f
xdut1 ck1 ckb1 q1 qb1 vdut1 vss div2
xsel q1 qb1 vss ck2s vdd vss skip_sel
cload_ck2s ck2s vss 10f

* ck4 divider at 500 MHz on the complement output, as on ck2s_n
* four demux12 clock pins and wire on each side
vck2 src2 0 pulse(0 {vdd} 0.5n 40p 40p 0.96n 2n)
rck2 src2 in2 50
xbuf2 in2 ck2_p ck2 vdd vss clk_buf
cload_ck2_p ck2_p vss 40f
xdut2 ck2 ck2_p q2 qb2 vdut2 vss div2
cload_q2 q2 vss 40f
cload_qb2 qb2 vss 40f

.ic v(xdut1.m)=0 v(xdut1.mb)={vdd} v(xdut1.s)=0 v(xdut1.sb)={vdd}
.ic v(xdut2.m)=0 v(xdut2.mb)={vdd} v(xdut2.s)={vdd} v(xdut2.sb)=0
.ic v(xsel.sync1_m)={vdd} v(xsel.sync1_s)=0 v(xsel.sync2_m)={vdd} v(xsel.sync2_s)=0
.ic v(xsel.ena_m)={vdd} v(xsel.ena_s)=0 v(xsel.enb_m)=0 v(xsel.enb_s)={vdd}

.control
save v(vdd) v(ck1) v(q1) v(qb1) v(ck2) v(q2) v(qb2) i(vdut1) i(vdut2)
tran 2p 23n 0 5p
let half = v(vdd)[0] / 2

* delay and skew on a q rise and a q fall
foreach dut 1 2
  let delay_max = 0
  let skew_max = 0
  foreach edge 9 10
    meas tran t_ck when v(ck$dut)=$&half rise=$edge
    meas tran t_q when v(q$dut)=$&half cross=1 td=$&t_ck
    meas tran t_qb when v(qb$dut)=$&half cross=1 td=$&t_ck
    let delay_max = max(delay_max, max(t_q - t_ck, t_qb - t_ck))
    let skew_max = max(skew_max, abs(t_q - t_qb))
  end
  meas tran supply avg i(vdut$dut) from=10n to=18n
  let ck_to_q_ps = delay_max * 1e12
  let q_qb_skew_ps = skew_max * 1e12
  let power_uw = -supply * v(vdd)[0] * 1e6
  if $dut eq 1
    echo "ck_to_q_ps = $&ck_to_q_ps"
    echo "q_qb_skew_ps = $&q_qb_skew_ps"
    echo "power_uw = $&power_uw"
  else
    echo "ck_to_q_500m_ps = $&ck_to_q_ps"
    echo "q_qb_skew_500m_ps = $&q_qb_skew_ps"
    echo "power_500m_uw = $&power_uw"
  end
end

* highest input frequency that still divides by two, with clk_buf in front
set toggle_max_ghz = 1
foreach freq 1.5 2 2.5 3 3.5 4
  let period_now = 1e-9 / $freq
  let stop = 30 * period_now
  alterparam period = $&period_now
  reset
  tran 2p $&stop 0 5p
  let half = v(vdd)[0] / 2
  let cut = 15e-9 / $freq
  let y = v(q1)
  let n = length(y)
  let late = time gt cut
  let up = (y gt half) and late
  let edges = up[1,n-1] gt up[0,n-2]
  let q_rises = mean(edges) * length(edges)
  let swing = vecmax(y * late) - vecmin(y + vdd * (1 - late))
  if (abs(q_rises - 7.5) lt 1) and (swing gt 1.6 * half)
    set toggle_max_ghz = $freq
  end
end
echo "toggle_max_ghz = $toggle_max_ghz"
.endc
.end
