vref_div check: threshold against the received mid-swing, and kickback from both slicers

vdd vdd 0 {vdd}
vq vddq 0 {vddq}

* data, a stretch of prbs7 at 2 Gb/s
vdin din_src 0 dc 0 pwl(0 0 1n 0 1.04n {vdd} 1.5n {vdd} 1.54n 0 3n 0 3.04n {vdd} 5n {vdd} 5.04n 0
+ 6n 0 6.04n {vdd} 6.5n {vdd} 6.54n 0 8n 0 8.04n {vdd} 8.5n {vdd} 8.54n 0 9n 0 9.04n {vdd}
+ 10n {vdd} 10.04n 0 11n 0 11.04n {vdd} 12n {vdd})
rdin din_src din 50

* default code 00111111
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 {vdd}
ven3 en3 0 {vdd}
ven4 en4 0 {vdd}
ven5 en5 0 {vdd}
ven6 en6 0 0
ven7 en7 0 0

xdrv din en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd 0 tx_driver

* package, clock line quiet and terminated
.include $ROOT/benches/package_trace.sp
xpkg pad pkg_c rx_d rx_c 0 package_pair
rquiet pkg_c 0 50
xterm rx_d vdd 0 rx_term
xterm_c rx_c vdd 0 rx_term

* device under test
xdut vddq vref 0 vref_div

* both slicers on vref, clocks at 1 GHz with edges at the bit centres
vck ck_src 0 pulse(0 {vdd} 1.48n 40p 40p 0.46n 1n)
vckb ckb_src 0 pulse({vdd} 0 1.48n 40p 40p 0.46n 1n)
rck ck_src ck 50
rckb ckb_src ckb 50
xsa_even rx_d vref ckb sep sen vdd 0 strongarm
xsa_odd rx_d vref ck sop son vdd 0 strongarm
xsr_even sep sen qe qeb vdd 0 sr_latch
xsr_odd sop son qo qob vdd 0 sr_latch

* wire estimates from the receive slice and the next stages
cw_rx_d rx_d 0 15f
cw_vref vref 0 15f
cw_sep sep 0 2f
cw_sen sen 0 2f
cw_sop sop 0 2f
cw_son son 0 2f
cload_qe qe 0 3f
cload_qeb qeb 0 3f
cload_qo qo 0 3f
cload_qob qob 0 3f

.control
* received levels with din held low, then high
op
let vlow = v(rx_d)
set vlow = $&vlow
let vd = v(vdd)
alter vdin dc = $&vd
op
let vhigh = v(rx_d)
let mid = 0.5*(vhigh + $vlow)
let vref_mv = 1000*v(vref)
let vhigh_mv = 1000*vhigh
let vlow_mv = 1000*$vlow
let mid_mv = 1000*mid
let vref_error_mv = 1000*(v(vref) - mid)
echo "vref_mv = $&vref_mv"
echo "vhigh_rx_mv = $&vhigh_mv"
echo "vlow_rx_mv = $&vlow_mv"
echo "mid_mv = $&mid_mv"
echo "vref_error_mv = $&vref_error_mv"
alter vdin dc = 0

* kickback while both slicers run on prbs data
* the first few ns carry the slicers' own start-up, so the ripple is taken late
tran 1p 12n
meas tran vref_max max v(vref) from=8n to=12n
meas tran vref_min min v(vref) from=8n to=12n
let vref_ripple_mv = 1000*(vref_max - vref_min)
echo "vref_ripple_mv = $&vref_ripple_mv"

* vref against its own mean 30 ps after each clock edge, where one slicer decides
meas tran vref_mean avg v(vref) from=8.5n to=11.5n
meas tran vs1 find v(vref) at=8.53n
meas tran vs2 find v(vref) at=9.03n
meas tran vs3 find v(vref) at=9.53n
meas tran vs4 find v(vref) at=10.03n
meas tran vs5 find v(vref) at=10.53n
meas tran vs6 find v(vref) at=11.03n
meas tran vs7 find v(vref) at=11.53n
let vref_kick_mv = 1000*((vs1 + vs2 + vs3 + vs4 + vs5 + vs6 + vs7)/7 - vref_mean)
echo "vref_kick_mv = $&vref_kick_mv"
.endc

.end
