slicer check: strongarm and sr_latch at 1 GHz

.param vref_level=0.125

vdd_dut vdd_dut 0 {vdd}
vdd_clk vdd_clk 0 {vdd}

* clock through a kit inverter pair sized like the clk_buf output stages
vclk clk_src 0 pulse(0 {vdd} 0.48n 40p 40p 0.46n 1n)
xck1p clk_mid clk_src vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xck1n clk_mid clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xck2p clk clk_mid vdd_clk vdd_clk sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xck2n clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* ckb wire and the even dlatch clock input
cload_clk clk 0 25f

* vref as vref_div presents it: 3.75 kohm thevenin, four 22 um mim squares
vref vref_src 0 {vref_level}
rref vref_src inn 3.75k
xcref0 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcref1 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcref2 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcref3 inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* data, 25 ohm like the terminated pad
* 31 alternating 100 mV bits settle vref, then +100 -100 +10 -10 +2 -2 and four more for power
vdata data_src 0 pwl(0n 0.025 1.48n 0.025 1.52n 0.225 2.48n 0.225 2.52n 0.025 3.48n 0.025
+ 3.52n 0.225 4.48n 0.225 4.52n 0.025 5.48n 0.025 5.52n 0.225 6.48n 0.225 6.52n 0.025 7.48n 0.025
+ 7.52n 0.225 8.48n 0.225 8.52n 0.025 9.48n 0.025 9.52n 0.225 10.48n 0.225 10.52n 0.025 11.48n 0.025
+ 11.52n 0.225 12.48n 0.225 12.52n 0.025 13.48n 0.025 13.52n 0.225 14.48n 0.225 14.52n 0.025
+ 15.48n 0.025 15.52n 0.225 16.48n 0.225 16.52n 0.025 17.48n 0.025 17.52n 0.225 18.48n 0.225
+ 18.52n 0.025 19.48n 0.025 19.52n 0.225 20.48n 0.225 20.52n 0.025 21.48n 0.025 21.52n 0.225
+ 22.48n 0.225 22.52n 0.025 23.48n 0.025 23.52n 0.225 24.48n 0.225 24.52n 0.025 25.48n 0.025
+ 25.52n 0.225 26.48n 0.225 26.52n 0.025 27.48n 0.025 27.52n 0.225 28.48n 0.225 28.52n 0.025
+ 29.48n 0.025 29.52n 0.225 30.48n 0.225 30.52n 0.025 31.48n 0.025 31.52n 0.225 32.48n 0.225
+ 32.52n 0.025 33.48n 0.025 33.52n 0.135 34.48n 0.135 34.52n 0.115 35.48n 0.115 35.52n 0.127
+ 36.48n 0.127 36.52n 0.123 37.48n 0.123 37.52n 0.225 38.48n 0.225 38.52n 0.025 39.48n 0.025
+ 39.52n 0.225 40.48n 0.225 40.52n 0.025)
rdata data_src inp 25

* device under test
xsa inp inn clk outp outn vdd_dut 0 strongarm
xsr outp outn q qb vdd_dut 0 sr_latch

* dlatch d input gate
cload_q q 0 3f
cload_qb qb 0 3f

.tran 1p 42.2n

.control
run
let vh = @vdd_dut[dc] / 2
let vlevel = @vref[dc]

* falling clock edges
let ndec = 41
let tfall = vector(ndec)
let n = 0
while n < ndec
  let tn = n + 1
  meas tran tf when v(clk)=$&vh fall=$&tn
  let tfall[n] = tf
  let n = n + 1
end

* decisions against the data
let expect = vector(ndec)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = 0
let expect[5] = 1
let expect[6] = 0
let expect[7] = 1
let expect[8] = 0
let expect[9] = 1
let expect[10] = 0
let expect[11] = 1
let expect[12] = 0
let expect[13] = 1
let expect[14] = 0
let expect[15] = 1
let expect[16] = 0
let expect[17] = 1
let expect[18] = 0
let expect[19] = 1
let expect[20] = 0
let expect[21] = 1
let expect[22] = 0
let expect[23] = 1
let expect[24] = 0
let expect[25] = 1
let expect[26] = 0
let expect[27] = 1
let expect[28] = 0
let expect[29] = 1
let expect[30] = 0
let expect[31] = 1
let expect[32] = 0
let expect[33] = 1
let expect[34] = 0
let expect[35] = 1
let expect[36] = 0
let expect[37] = 1
let expect[38] = 0
let expect[39] = 1
let expect[40] = 0
let wrong = 0
let n = 0
while n < ndec
  let tsample = tfall[n] + 0.9e-9
  meas tran qs find v(q) at=$&tsample
  let bit = 0
  if qs > vh
    let bit = 1
  end
  if bit ne expect[n]
    let wrong = wrong + 1
  end
  let n = n + 1
end

* clock to q, worse of rise and fall
let t1 = tfall[31]
let t2 = tfall[32]
let t3 = tfall[33]
let t4 = tfall[34]
meas tran q1 when v(q)=$&vh rise=1 from=$&t1
meas tran q2 when v(q)=$&vh fall=1 from=$&t2
meas tran q3 when v(q)=$&vh rise=1 from=$&t3
meas tran q4 when v(q)=$&vh fall=1 from=$&t4
let d100 = max(q1 - t1, q2 - t2) * 1e12
let d10 = max(q3 - t3, q4 - t4) * 1e12
echo "clk_to_q_ps_100mv = $&d100"
echo "clk_to_q_ps_10mv = $&d10"
echo "wrong_decisions = $&wrong"

* strongarm and latch supply over four alternating bits
let tp0 = tfall[37]
let tp1 = tp0 + 4e-9
meas tran iavg avg i(vdd_dut) from=$&tp0 to=$&tp1
let pmw = -iavg * @vdd_dut[dc] * 1e3
echo "power_mw = $&pmw"

* kickback on vref once settled
let tk0 = tfall[20]
let tk1 = tfall[30]
meas tran vmax max v(inn) from=$&tk0 to=$&tk1
meas tran vmin min v(inn) from=$&tk0 to=$&tk1
let kick = max(vmax - vlevel, vlevel - vmin) * 1e3
echo "kickback_mv = $&kick"
.endc

.end
