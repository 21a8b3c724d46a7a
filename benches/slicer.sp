slicer offset: binary search on a dc differential input

.param vcm=0.125
.param vdiff=0

vdd_dut vdd_dut 0 {vdd}
vdd_clk vdd_clk 0 {vdd}

* clock through a kit inverter pair sized like the clk_buf output stages
vclk clk_src 0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
xck1p clk_mid clk_src vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck1n clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck2p clk clk_mid vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xck2n clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
cload_clk clk 0 25f

* balanced dc inputs
* equal source resistances keep kickback out of the result, so only mismatch is measured
vinp inp_src 0 {vcm + vdiff/2}
vinn inn_src 0 {vcm - vdiff/2}
rinp inp_src inp 50
rinn inn_src inn 50

* dut and its real load
xsa inp inn clk outp outn vdd_dut 0 strongarm
xsr outp outn q qb vdd_dut 0 sr_latch
cload_q q 0 3f
cload_qb qb 0 3f

.tran 1p 3.9n

.control
* eleven halvings of +-80 mV leave 0.08 mV, each a four-cycle transient read at the last decision
let vh = @vdd_dut[dc] / 2
let low = -80e-3
let high = 80e-3
let step = 0
while step < 11
  let mid = (low + high) / 2
  alterparam vdiff = $&mid
  reset
  run
  meas tran qlast find v(q) at=3.9n
  if qlast > vh
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let offset = (low + high) / 2 * 1e3
echo "offset_mv = $&offset"
.endc

.end
