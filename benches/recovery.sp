orpecgamp recovery: output's return after a 20 mV differential step on the electrodes
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.param settle_until=50u

* +10 mV on es_p and -10 mV on es_n at step_at, with a 1 us edge
.param step_at=1 step_mv=20 max_step=2m
vstep_p es_p sig_cm pwl(0 0 {step_at} 0 {step_at+1u} {step_mv*0.5m})
vstep_n es_n sig_cm pwl(0 0 {step_at} 0 {step_at+1u} {-step_mv*0.5m})
vsig_cm sig_cm 0 0.38

* benches/recovery.py reads the step from the drive and wants 12 s of run after it
.csparam stop_at={step_at+12.05} max_step={max_step}

* The current that discharges xp after the search is below 1e-16 A, far under abstol, so
* the level before the step wanders by up to 0.4 mV between max steps of 1, 2 and 5 ms and
* recovery_s by up to 0.25 s, with no trend. An abstol of 1e-16 had not finished the first
* 1.2 s after 12 minutes.

.control
set num_threads=1
option abstol=1e-15 itl1=2000 srcsteps=200
save out vcm es_p es_n
tran 1m $&stop_at 0 $&max_step
let out_mv = 1000 * (v(out) - v(vcm))
let drive_mv = 1000 * (v(es_p) - v(es_n))
wrdata recovery_out.txt out_mv drive_mv
.endc
.end
