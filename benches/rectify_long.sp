orpecgamp rectify_long: DC shift of the closed channel under a continuous 2 mV tone
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.param settle_until=50u
.param tstep=12.5u t_end=3.51
.csparam tstep={tstep} t_end={t_end}

* 2 mV peak-to-peak at 100 Hz from t = 0, as after the search, or none with tone=0
.param tone=1
vsig_p es_p sig_cm sin(0 {0.5m * tone} 100)
vsig_n es_n sig_cm sin(0 {-0.5m * tone} 100)
vsig_cm sig_cm 0 0.38

.control
set num_threads=1
option abstol=1e-15 itl1=2000 srcsteps=200

* The channel leaves the settle state at 50 us, and the charge that S_p and S_m leave
* behind relaxes over seconds as well, so the shift is the difference between this run's
* window means and those of a run with tone=0 (scripts/rectify_long.py). A mean over the
* run's last point reads low, so the run goes on past its last window.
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
meas tran still avg v(out) from=10m to=30m
let still_mv = 1000 * (still - 0.38)
print still_mv
meas tran mean_1 avg v(out) from=$from_1 to=$to_1
let mean_mv = 1000 * (mean_1 - 0.38)
echo "window at $from_1 s: $&mean_mv mV"
meas tran mean_2 avg v(out) from=$from_2 to=$to_2
let mean_mv = 1000 * (mean_2 - 0.38)
echo "window at $from_2 s: $&mean_mv mV"
meas tran mean_3 avg v(out) from=$from_3 to=$to_3
let mean_mv = 1000 * (mean_3 - 0.38)
echo "window at $from_3 s: $&mean_mv mV"
meas tran mean_4 avg v(out) from=$from_4 to=$to_4
let mean_mv = 1000 * (mean_4 - 0.38)
echo "window at $from_4 s: $&mean_mv mV"
meas tran mean_5 avg v(out) from=$from_5 to=$to_5
let mean_mv = 1000 * (mean_5 - 0.38)
echo "window at $from_5 s: $&mean_mv mV"
meas tran mean_6 avg v(out) from=$from_6 to=$to_6
let mean_mv = 1000 * (mean_6 - 0.38)
echo "window at $from_6 s: $&mean_mv mV"
meas tran mean_7 avg v(out) from=$from_7 to=$to_7
let mean_mv = 1000 * (mean_7 - 0.38)
echo "window at $from_7 s: $&mean_mv mV"
.endc
.end
