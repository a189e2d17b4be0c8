orpecgamp rectify_long: DC shift of the closed channel under a continuous 2 mV tone
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc

* 2 mV peak-to-peak at 100 Hz from t = 0, as after the search
vsig_p es_p sig_cm sin(0 0.5m 100)
vsig_n es_n sig_cm sin(0 -0.5m 100)
vsig_cm sig_cm 0 0.38

.control
set num_threads=1
* normal mode puts xp and xm behind teraohms, and Newton needs these to converge there
option abstol=1e-15 itl1=2000 srcsteps=200
op
let still_mv = 1000 * (v(out) - v(vcm))
print still_mv
set still = "$&still_mv"

* 3.5 s is about six time constants of the output's DC at fast (f_low 0.27 Hz)
save out vcm
tran 50u 3.5 0 50u

* mean of out - vcm over one period, every half second
foreach at 0.5 1 1.5 2 2.5 3 3.49
  let window_to = $at + 0.01
  meas tran window avg v(out) from=$at to=$&window_to
  let window_mv = 1000 * (window - 0.38) - $still
  echo "shift at $at s: $&window_mv mV"
end
meas tran final avg v(out) from=3.49 to=3.5
let shift_long_mv = abs(1000 * (final - 0.38) - $still)
print shift_long_mv
.endc
.end
