orpecgamp cmrr: 50 Hz common mode against the differential gain
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.include benches/op_aids.inc

vsig_p es_p sig_cm dc 0 ac 0.5
vsig_n es_n sig_cm dc 0 ac -0.5
vsig_cm sig_cm 0 0.38

.control
* Normal mode puts xp and xm behind teraohms, and Newton needs these options there. The
* common mode is set by alter, not by reset, because operating points after a reset failed
* in some mismatch samples with the extracted core.
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac lin 1 50 50
let adm = mag(v(out))
alter vsig_n acmag = 0.5
op
ac lin 1 50 50
let acm = mag(v(out)) / 0.5
let cmrr_db = db(ac1.adm / acm)
print cmrr_db
.endc
.end
