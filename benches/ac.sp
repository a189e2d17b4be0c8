orpecgamp ac: closed channel gain and band
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.include benches/op_aids.inc

vsig_p es_p sig_cm dc 0 ac 0.5
vsig_n es_n sig_cm dc 0 ac -0.5
vsig_cm sig_cm 0 0.38

.control
* normal mode puts xp and xm behind teraohms, and Newton needs these to converge there
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac dec 20 1e-4 1e6
let gain = db(v(out))
meas ac gain_db find gain at=10
meas ac peak_db max gain
let edge = peak_db - 3
meas ac f_low_hz when gain=edge rise=1
meas ac f_high_hz when gain=edge fall=last
.endc
.end
