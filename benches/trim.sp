orpecgamp trim: sweep of the code on the closed channel
* The sweep runs in the settle state, where the OTA is a unity follower through S_m and
* S_fb_out, so out - vcm is the input offset and no teraohm node sets the operating point.
* The code counts up in a transient and each offset is read after 40 us at its code, where
* the follower has settled to well under 1 uV. A fresh operating point at each code failed
* to converge at single codes of single samples once the core was extracted.
.include circuits/channel.spice
.param code_step=40u

vdd vdd 0 {vdd}
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g

* electrodes still, 10 kOhm each
vsig_p es_p sig_cm 0
vsig_n es_n sig_cm 0
vsig_cm sig_cm 0 0.38
rs_p es_p inp 10k
rs_n es_n inn 10k

* controls held by the logic's drivers, about 2 kOhm
* The channel starts in the search's reset state, whose operating point converges, and
* enters the settle state after 5 us. An operating point in the settle state itself failed
* at slow in some samples.
vrun run_drv 0 pwl(0 0 5u 0 5.05u {vdd})
vsettle settle_drv 0 pwl(0 0 5u 0 5.05u {vdd})
vrst rst_drv 0 pwl(0 {vdd} 5u {vdd} 5.05u 0)
* One strobe early, so the latch holds a decision and not a metastable point
vstrobe strobe_drv 0 pulse(0 {vdd} 10u 5n 5n 5u 1 1)
* Each code line toggles every 2^N code_step, so the transient counts up from code 0.
vc4 c4_drv 0 pulse(0 {vdd} {16*code_step} 5n 5n {16*code_step-5n} {32*code_step})
vc3 c3_drv 0 pulse(0 {vdd} {8*code_step} 5n 5n {8*code_step-5n} {16*code_step})
vc2 c2_drv 0 pulse(0 {vdd} {4*code_step} 5n 5n {4*code_step-5n} {8*code_step})
vc1 c1_drv 0 pulse(0 {vdd} {2*code_step} 5n 5n {2*code_step-5n} {4*code_step})
vc0 c0_drv 0 pulse(0 {vdd} {code_step} 5n 5n {code_step-5n} {2*code_step})
rrun run_drv run 2k
rsettle settle_drv settle 2k
rrst rst_drv rst_out 2k
rstrobe strobe_drv strobe 2k
rc4 c4_drv c4 2k
rc3 c3_drv c3 2k
rc2 c2_drv c2 2k
rc1 c1_drv c1 2k
rc0 c0_drv c0 2k

xdut vdd 0 inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp channel

.nodeset v(xdut.xlatch.hold)=0
cload out 0 2p
ccmp cmp 0 10f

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
