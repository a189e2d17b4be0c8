orpecgamp plot_trim: input offset at each code, in the settle state
* the sweep of the trim bench, with the 32 offsets written as a curve
.include circuits/channel.spice
.param code=0 settle_level=1
.include benches/normal_mode.inc
.param code_step=40u

vsig_p es_p sig_cm 0
vsig_n es_n sig_cm 0
vsig_cm sig_cm 0 0.38

.control
set num_threads=1
save out vcm
tran 0.2u 1.28m 0 0.5u
let offset_mv = vector(32)
let k = 0
while k < 32
  let read_at = (k + 1) * 40e-6 - 0.5e-6
  meas tran out_at find v(out) at=$&read_at
  meas tran vcm_at find v(vcm) at=$&read_at
  let offset_mv[k] = (out_at - vcm_at) * 1000
  let k = k + 1
end

* one point a code, on a plot of its own so that the code is the scale
let sweep_offset = offset_mv
setplot new
let code = vector(32)
let offset_mv = tran1.sweep_offset
setscale code
wrdata plot_trim.data offset_mv
.endc
.end
