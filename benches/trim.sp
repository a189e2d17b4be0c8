orpecgamp trim: DC sweep of the code on the closed channel
* The sweep runs in the settle state, where the OTA is a unity follower through S_m and
* S_fb_out, so out - vcm is the input offset and no teraohm node sets the operating point.
.include circuits/channel.spice
.param code=0 settle_level=1
.include benches/normal_mode.inc

vsig_p es_p sig_cm 0
vsig_n es_n sig_cm 0
vsig_cm sig_cm 0 0.38

.control
let offset_mv = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let offset_mv[k] = (v(out) - v(vcm)) * 1000
  let k = k + 1
end
print offset_mv
let best_offset_mv = vecmin(abs(offset_mv))
let lsb_mv = (offset_mv[0] - offset_mv[31]) / 31
let mid_step_lsb = (offset_mv[15] - offset_mv[16]) / lsb_mv
print best_offset_mv lsb_mv mid_step_lsb
.endc
.end
