orpecgamp loop: loop gain by double injection at the OTA output
* The channel is wired here as in circuits/channel.spice, with the break between the
* core's output (ota_out) and the out net.
.param code=16 settle_level=0 vz_ac=1 iz_ac=0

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

Xbias vdd 0 iref ib_tail ib_casc ib_dac bias
Xcore vdd 0 xp xm ota_out ib_tail ib_casc ib_dac run c0 c1 c2 c3 c4 core
Xfeedback vdd 0 inp inn vcm out xp xm run settle rst_out feedback
Xlatch vdd 0 out vcm strobe cmp latch
Cw_xp xp 0 10f
Cw_xm xm 0 10f
Cw_out out 0 20f
cload out 0 2p
ccmp cmp 0 10f

* injection, vz from ota_out to out, iz into out
vz out ota_out dc 0 ac {vz_ac}
iz 0 out dc 0 ac {iz_ac}

.control
* Normal mode puts xp and xm behind teraohms, and Newton needs these options there.
* reset drops options, so they are set again after each one.
option abstol=1e-15 itl1=2000 srcsteps=200
* normal mode: plots op1 ac1 (voltage) and op2 ac2 (current)
alterparam settle_level = 0
alterparam vz_ac = 1
alterparam iz_ac = 0
reset
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac dec 40 10 1e8
let tv = -v(ota_out) / v(out)
alterparam vz_ac = 0
alterparam iz_ac = 1
reset
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac dec 40 10 1e8
let ti = i(vz) / (1 - i(vz))
let loop_gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_cross_hz when loop_mag=1 fall=last
meas ac phase_cross find loop_phase at=f_cross_hz
let phase_margin_deg = 180 + phase_cross
print phase_margin_deg

* settle follower: plots op3 ac3 and op4 ac4
alterparam settle_level = 1
alterparam vz_ac = 1
alterparam iz_ac = 0
reset
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac dec 40 10 1e8
let tv = -v(ota_out) / v(out)
alterparam vz_ac = 0
alterparam iz_ac = 1
reset
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac dec 40 10 1e8
let ti = i(vz) / (1 - i(vz))
let loop_gain = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_mag = mag(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac f_cross_settle_hz when loop_mag=1 fall=last
meas ac phase_cross_settle find loop_phase at=f_cross_settle_hz
let phase_margin_settle_deg = 180 + phase_cross_settle
print phase_margin_settle_deg
.endc
.end
