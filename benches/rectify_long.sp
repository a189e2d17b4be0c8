orpecgamp rectify_long: DC shift of the closed channel under a continuous 2 mV tone
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.param settle_until=50u

* 2 mV peak-to-peak at 100 Hz from t = 0, as after the search
vsig_p es_p sig_cm sin(0 0.5m 100)
vsig_n es_n sig_cm sin(0 -0.5m 100)
vsig_cm sig_cm 0 0.38

.control
set num_threads=1
option abstol=1e-15 itl1=2000 srcsteps=200

* The channel leaves the settle state at 50 us, and the charge that S_p and S_m leave
* behind relaxes over seconds as well. A second run without the tone takes that out: the
* shift is the difference of the two runs' means over one period. A mean over the run's
* last point reads low, so each run goes on past it.
save out vcm
tran 50u 3.51 0 50u
meas tran tone_1 avg v(out) from=0.5 to=0.51
meas tran tone_2 avg v(out) from=1 to=1.01
meas tran tone_3 avg v(out) from=1.5 to=1.51
meas tran tone_4 avg v(out) from=2 to=2.01
meas tran tone_5 avg v(out) from=2.5 to=2.51
meas tran tone_6 avg v(out) from=3 to=3.01
meas tran tone_7 avg v(out) from=3.49 to=3.5

alter @vsig_p[sin] = [ 0 0 100 ]
alter @vsig_n[sin] = [ 0 0 100 ]
tran 50u 3.51 0 50u
meas tran still avg v(out) from=10m to=30m
let still_mv = 1000 * (still - 0.38)
print still_mv
meas tran quiet_1 avg v(out) from=0.5 to=0.51
let shift_mv = 1000 * (tran1.tone_1 - quiet_1)
echo "shift at 0.5 s: $&shift_mv mV"
meas tran quiet_2 avg v(out) from=1 to=1.01
let shift_mv = 1000 * (tran1.tone_2 - quiet_2)
echo "shift at 1 s: $&shift_mv mV"
meas tran quiet_3 avg v(out) from=1.5 to=1.51
let shift_mv = 1000 * (tran1.tone_3 - quiet_3)
echo "shift at 1.5 s: $&shift_mv mV"
meas tran quiet_4 avg v(out) from=2 to=2.01
let shift_mv = 1000 * (tran1.tone_4 - quiet_4)
echo "shift at 2 s: $&shift_mv mV"
meas tran quiet_5 avg v(out) from=2.5 to=2.51
let shift_mv = 1000 * (tran1.tone_5 - quiet_5)
echo "shift at 2.5 s: $&shift_mv mV"
meas tran quiet_6 avg v(out) from=3 to=3.01
let shift_mv = 1000 * (tran1.tone_6 - quiet_6)
echo "shift at 3 s: $&shift_mv mV"
meas tran quiet_7 avg v(out) from=3.49 to=3.5
let shift_mv = 1000 * (tran1.tone_7 - quiet_7)
echo "shift at 3.49 s: $&shift_mv mV"
let shift_long_mv = abs(shift_mv)
print shift_long_mv
.endc
.end
