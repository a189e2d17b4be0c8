orpecgamp thd: 2 mV peak-to-peak at 10 Hz, started settled
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.param settle_until=50u

vsig_p es_p sig_cm sin(0 0.5m 10)
vsig_n es_n sig_cm sin(0 -0.5m 10)
vsig_cm sig_cm 0 0.38

.control
* normal mode puts xp and xm behind teraohms, and Newton needs these to converge there
option abstol=1e-15 itl1=2000 srcsteps=200
save out
tran 50u 0.5 0 200u
set fourgridsize=2000
fourier 10 v(out)
let thd_pct = thd11
print thd_pct
meas tran out_pp pp v(out) from=0.4 to=0.5
.endc
.end
