orpecgamp rectify_long: DC shift of the closed channel under a continuous 2 mV tone
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.param settle_until=50u
.param tstep=12.5u t_end=3.51
.csparam tstep={tstep} t_end={t_end}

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

* seven windows of 10 ms, the last one ending 10 ms before the run does
let from = (t_end - 20m) * 1 / 7
set from_1 = $&from
let to = from + 10m
set to_1 = $&to
let from = (t_end - 20m) * 2 / 7
set from_2 = $&from
let to = from + 10m
set to_2 = $&to
let from = (t_end - 20m) * 3 / 7
set from_3 = $&from
let to = from + 10m
set to_3 = $&to
let from = (t_end - 20m) * 4 / 7
set from_4 = $&from
let to = from + 10m
set to_4 = $&to
let from = (t_end - 20m) * 5 / 7
set from_5 = $&from
let to = from + 10m
set to_5 = $&to
let from = (t_end - 20m) * 6 / 7
set from_6 = $&from
let to = from + 10m
set to_6 = $&to
let from = (t_end - 20m) * 7 / 7
set from_7 = $&from
let to = from + 10m
set to_7 = $&to
tran $&tstep $&t_end 0 $&tstep
meas tran tone_1 avg v(out) from=$from_1 to=$to_1
meas tran tone_2 avg v(out) from=$from_2 to=$to_2
meas tran tone_3 avg v(out) from=$from_3 to=$to_3
meas tran tone_4 avg v(out) from=$from_4 to=$to_4
meas tran tone_5 avg v(out) from=$from_5 to=$to_5
meas tran tone_6 avg v(out) from=$from_6 to=$to_6
meas tran tone_7 avg v(out) from=$from_7 to=$to_7

alter @vsig_p[sin] = [ 0 0 100 ]
alter @vsig_n[sin] = [ 0 0 100 ]
tran $&tstep $&t_end 0 $&tstep
meas tran still avg v(out) from=10m to=30m
let still_mv = 1000 * (still - 0.38)
print still_mv
meas tran quiet_1 avg v(out) from=$from_1 to=$to_1
let shift_mv = 1000 * (tran1.tone_1 - quiet_1)
echo "shift at $from_1 s: $&shift_mv mV"
meas tran quiet_2 avg v(out) from=$from_2 to=$to_2
let shift_mv = 1000 * (tran1.tone_2 - quiet_2)
echo "shift at $from_2 s: $&shift_mv mV"
meas tran quiet_3 avg v(out) from=$from_3 to=$to_3
let shift_mv = 1000 * (tran1.tone_3 - quiet_3)
echo "shift at $from_3 s: $&shift_mv mV"
meas tran quiet_4 avg v(out) from=$from_4 to=$to_4
let shift_mv = 1000 * (tran1.tone_4 - quiet_4)
echo "shift at $from_4 s: $&shift_mv mV"
meas tran quiet_5 avg v(out) from=$from_5 to=$to_5
let shift_mv = 1000 * (tran1.tone_5 - quiet_5)
echo "shift at $from_5 s: $&shift_mv mV"
meas tran quiet_6 avg v(out) from=$from_6 to=$to_6
let shift_mv = 1000 * (tran1.tone_6 - quiet_6)
echo "shift at $from_6 s: $&shift_mv mV"
meas tran quiet_7 avg v(out) from=$from_7 to=$to_7
let shift_mv = 1000 * (tran1.tone_7 - quiet_7)
echo "shift at $from_7 s: $&shift_mv mV"
let shift_long_mv = abs(shift_mv)
print shift_long_mv
.endc
.end
