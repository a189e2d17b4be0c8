orpecgamp cmrr: 50 Hz common mode against the differential gain
.include circuits/channel.spice
.param code=16 settle_level=0 sign_n=-1
.include benches/normal_mode.inc

vsig_p es_p sig_cm dc 0 ac 0.5
vsig_n es_n sig_cm dc 0 ac {0.5*sign_n}
vsig_cm sig_cm 0 0.38

.control
* Normal mode puts xp and xm behind teraohms, and Newton needs these options there.
* reset drops options, so they are set again after each one.
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac lin 1 50 50
let adm = mag(v(out))
alterparam sign_n = 1
reset
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac lin 1 50 50
let acm = mag(v(out)) / 0.5
let cmrr_db = db(ac1.adm / acm)
print cmrr_db
.endc
.end
