orpecgamp trim: sweep of the code on the closed channel
* The sweep runs in the settle state, where the OTA is a unity follower through S_m and
* S_fb_out, so out - vcm is the input offset and no teraohm node sets the operating point.
* The code counts up in a transient and each offset is read after 40 us at its code, where
* the follower has settled to well under 1 uV. A fresh operating point at each code failed
* to converge at single codes of single samples once the core was extracted.
.include circuits/channel.spice
.param code=0 settle_level=1
.include benches/normal_mode.inc
.param code_step=40u

vsig_p es_p sig_cm 0
vsig_n es_n sig_cm 0
vsig_cm sig_cm 0 0.38

.control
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
print offset_mv
let best_offset_mv = vecmin(abs(offset_mv))
let lsb_mv = (offset_mv[0] - offset_mv[31]) / 31
let mid_step_lsb = (offset_mv[15] - offset_mv[16]) / lsb_mv
print best_offset_mv lsb_mv mid_step_lsb
.endc
.end
