orpecgamp loop: loop gain by double injection at the OTA output
* The channel is wired here as in circuits/channel.spice, with the break between the
* core's output (ota_out) and the out net. Keeping its hierarchy and node order matters,
* because the normal-mode operating point converged with it and failed on a flat copy.
.subckt channel_loop vdd vss inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp
Xbias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr bias
Xcore vdd vss xp xm ota_out ib_tail ib_casc ib_dac run c0 c1 c2 c3 c4 core
Xfeedback vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr feedback
Xlatch vdd vss out vcm strobe cmp latch
Cw_xp xp vss 10f
Cw_xm xm vss 10f
Cw_out out vss 20f
Cw_vcm vcm vss 20f

* injection
* A 1 Ohm break carries the voltage injection as a current across it, so the operating point
* sees the channel's own topology plus one node, and no source in the loop at DC.
rbreak ota_out out 1
ivz ota_out out dc 0 ac 1
iz vss out dc 0 ac 0
.ends channel_loop

.param code=16 settle_level=0

vdd vdd 0 {vdd}
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g
rs_p sig_cm inp 10k
rs_n sig_cm inn 10k
vsig_cm sig_cm 0 0.38

vrun run_drv 0 {vdd}
vsettle settle_drv 0 {settle_level*vdd}
vrst rst_drv 0 0
vstrobe strobe_drv 0 0
vc4 c4_drv 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3_drv 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0_drv 0 {vdd*(code-2*floor(code/2))}
rrun run_drv run 2k
rsettle settle_drv settle 2k
rrst rst_drv rst_out 2k
rstrobe strobe_drv strobe 2k
rc4 c4_drv c4 2k
rc3 c3_drv c3 2k
rc2 c2_drv c2 2k
rc1 c1_drv c1 2k
rc0 c0_drv c0 2k

xdut vdd 0 inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp channel_loop
cload out 0 2p
ccmp cmp 0 10f

.include benches/op_aids.inc
.nodeset v(xdut.xlatch.hold)=0

.control
* The injections and the state change by alter, not by reset, because an operating point
* after a reset failed at slow and fast where the first one converged.
option abstol=1e-15 itl1=2000 srcsteps=200

* normal mode: plots op1 ac1 (voltage) and op2 ac2 (current)
alter vsettle dc = 0
alter @i.xdut.ivz[acmag] = 1
alter @i.xdut.iz[acmag] = 0
op
ac dec 40 10 1e8
let tv = -v(xdut.ota_out) / v(out)
alter @i.xdut.ivz[acmag] = 0
alter @i.xdut.iz[acmag] = 1
op
ac dec 40 10 1e8
let ibreak = v(out) - v(xdut.ota_out)
let ti = ibreak / (1 - ibreak)
let loop_gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_cross_hz when loop_mag=1 fall=last
meas ac phase_cross find loop_phase at=f_cross_hz
let phase_margin_deg = 180 + phase_cross
print phase_margin_deg

* settle follower: plots op3 ac3 and op4 ac4
let settle_high = op1.v(vdd)
alter vsettle dc = $&settle_high
alter @i.xdut.ivz[acmag] = 1
alter @i.xdut.iz[acmag] = 0
op
ac dec 40 10 1e8
let tv = -v(xdut.ota_out) / v(out)
alter @i.xdut.ivz[acmag] = 0
alter @i.xdut.iz[acmag] = 1
op
ac dec 40 10 1e8
let ibreak = v(out) - v(xdut.ota_out)
let ti = ibreak / (1 - ibreak)
let loop_gain = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_cross_settle_hz when loop_mag=1 fall=last
meas ac phase_cross_settle find loop_phase at=f_cross_settle_hz
let phase_margin_settle_deg = 180 + phase_cross_settle
print phase_margin_settle_deg
.endc
.end
