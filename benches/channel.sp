channel: 6 mm coupled package pair, insertion loss and crosstalk at 1 GHz

.include $ROOT/benches/package_ports.sp

* data line driven, clock line quiet
vsrc src 0 dc 0 ac 1 pulse(0 1 100p 40p 40p 10n 20n)

.control
ac lin 1 1e9 1e9
* 2v/vs is s21 between 50 ohm ports
* crosstalk is signed dB against the incident wave
let loss = -db(2*v(out_d))
let fext = db(2*v(out_c))
let next = db(2*v(in_c))
echo "loss_db = $&loss"
echo "fext_db = $&fext"
echo "next_db = $&next"

* step delay between the pads at 50% of the settled level.
* the skin tail settles slowly, so the levels are read late.
tran 1p 5n
meas tran vin_final find v(in_d) at=4.9n
meas tran vout_final find v(out_d) at=4.9n
let vin_half = vin_final/2
let vout_half = vout_final/2
meas tran tin when v(in_d)=vin_half rise=1
meas tran tout when v(out_d)=vout_half rise=1
let delay = (tout - tin)*1e12
echo "delay_ps = $&delay"
.endc

.end
