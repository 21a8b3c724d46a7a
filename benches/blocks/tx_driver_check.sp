tx_driver check: default code through the package into rx_term

vdd vdd 0 {vdd}
vq vddq 0 {vddq}

* data: one long high, one long low, then 1010 at 2 Gb/s
vdin din_src 0 dc 0 pwl(0 0 1n 0 1.04n {vdd} 5n {vdd} 5.04n 0 9n 0 9.04n {vdd} 9.5n {vdd} 9.54n 0
+ 10n 0 10.04n {vdd} 10.5n {vdd} 10.54n 0 11n 0 11.04n {vdd} 11.5n {vdd} 11.54n 0
+ 12n 0 12.04n {vdd} 12.5n {vdd} 12.54n 0 13n 0 13.04n {vdd} 13.5n {vdd} 13.54n 0
+ 14n 0 14.04n {vdd} 14.5n {vdd} 14.54n 0 15n 0)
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

xdut din en0 en1 en2 en3 en4 en5 en6 en7 pad vddq vdd 0 tx_driver

* package with its pad capacitance, clock line quiet and terminated
.include $ROOT/benches/package_trace.sp
vpad pad pkg_d 0
xpkg pkg_d pkg_c rx_d rx_c 0 package_pair
rquiet pkg_c 0 50
vterm rx_d rx_t 0
xterm rx_t vdd 0 rx_term
xterm_c rx_c vdd 0 rx_term

.control
* dc levels with din held low, then high
op
let vlow_mv = 1000*v(pad)
echo "vlow_mv = $&vlow_mv"
let vd = v(vdd)
alter vdin dc = $&vd
op
let vhigh_mv = 1000*v(pad)
let rout = (v(vddq) - v(pad))/abs(i(vpad))
let rterm = v(rx_t)/abs(i(vterm))
echo "vhigh_mv = $&vhigh_mv"
echo "rout_ohm = $&rout"
echo "rterm_ohm = $&rterm"
let v20 = 0.2*v(pad)
let v50 = 0.5*v(pad)
let v80 = 0.8*v(pad)
let vdhalf = 0.5*v(vdd)
let vq = v(vddq)
let vd = v(vdd)
set v20 = $&v20
set v50 = $&v50
set v80 = $&v80
set vdhalf = $&vdhalf
set vq = $&vq
set vd = $&vd
let vd20 = 0.2*v(vdd)
let vd80 = 0.8*v(vdd)
set vd20 = $&vd20
set vd80 = $&vd80
alter vdin dc = 0

tran 1p 15n

* 20-80% edges at the pad
meas tran trise trig v(pad) val=$v20 rise=1 targ v(pad) val=$v80 rise=1
meas tran tfall trig v(pad) val=$v80 fall=1 targ v(pad) val=$v20 fall=1
let rise_ps = 1e12*trise
let fall_ps = 1e12*tfall

* propagation delays, din through 50 ohm
meas tran tdr trig v(din) val=$vdhalf rise=1 targ v(pad) val=$v50 rise=1
meas tran tdf trig v(din) val=$vdhalf fall=1 targ v(pad) val=$v50 fall=1
let delay_rise_ps = 1e12*tdr
let delay_fall_ps = 1e12*tdf
let skew_ps = 1e12*(tdr - tdf)

* complement split over one 1010 stretch: 20-80% edges of the inverter (din_n) and the
* pass gate (din_d), and data_b against data at mid-swing
meas tran tnr trig v(xdut.din_n) val=$vd20 rise=1 td=10.2n targ v(xdut.din_n) val=$vd80 rise=1 td=10.2n
meas tran tnf trig v(xdut.din_n) val=$vd80 fall=1 td=10.2n targ v(xdut.din_n) val=$vd20 fall=1 td=10.2n
meas tran tpr trig v(xdut.din_d) val=$vd20 rise=1 td=10.2n targ v(xdut.din_d) val=$vd80 rise=1 td=10.2n
meas tran tpf trig v(xdut.din_d) val=$vd80 fall=1 td=10.2n targ v(xdut.din_d) val=$vd20 fall=1 td=10.2n
meas tran tar when v(xdut.data)=$vdhalf rise=1 td=10.2n
meas tran tbf when v(xdut.data_b)=$vdhalf fall=1 td=10.2n
meas tran taf when v(xdut.data)=$vdhalf fall=1 td=10.2n
meas tran tbr when v(xdut.data_b)=$vdhalf rise=1 td=10.2n
let din_n_rise_ps = 1e12*tnr
let din_n_fall_ps = 1e12*tnf
let din_d_rise_ps = 1e12*tpr
let din_d_fall_ps = 1e12*tpf
let complement_skew_rise_ps = 1e12*(tbf - tar)
let complement_skew_fall_ps = 1e12*(tbr - taf)

* supply power over four periods of 1010
meas tran iq avg i(vq) from=11n to=15n
meas tran id avg i(vdd) from=11n to=15n
let power_mw = -1000*(iq*$vq + id*$vd)
let power_vddq_mw = -1000*iq*$vq
let power_vdd_mw = -1000*id*$vd

echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "skew_ps = $&skew_ps"
echo "power_mw = $&power_mw"
echo "power_vddq_mw = $&power_vddq_mw"
echo "power_vdd_mw = $&power_vdd_mw"
echo "din_n_rise_ps = $&din_n_rise_ps"
echo "din_n_fall_ps = $&din_n_fall_ps"
echo "din_d_rise_ps = $&din_d_rise_ps"
echo "din_d_fall_ps = $&din_d_fall_ps"
echo "complement_skew_rise_ps = $&complement_skew_rise_ps"
echo "complement_skew_fall_ps = $&complement_skew_fall_ps"
.endc

.end
