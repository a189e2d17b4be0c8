orpecgamp supply: current in normal mode, bias and reference included
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.param settle_until=20u

vsig_p es_p sig_cm 0
vsig_n es_n sig_cm 0
vsig_cm sig_cm 0 0.38

.control
* normal mode puts xp and xm behind teraohms, and Newton needs these to converge there
option abstol=1e-15 itl1=2000 srcsteps=200
save vdd#branch
tran 1u 1m
meas tran idd_avg avg vdd#branch from=0.5m to=1m
let idd_ua = -idd_avg * 1e6
print idd_ua
.endc
.end
