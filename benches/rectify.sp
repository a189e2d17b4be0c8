orpecgamp rectify: DC currents that the output swing rectifies on the teraohm nodes
.include circuits/feedback.spice

* Teraohm nodes need gmin well below the default. An abstol of 1e-16 made Newton stall on
* every step once the tap follower was in, and the run took a thousand times longer; with
* 1e-15 the averaged currents agree with it to 1e-20 A.
.options gmin=1e-15 reltol=1e-4 abstol=1e-15 vntol=1e-9
.param vcm_level=0.38 swing=0.1 freq=10 offset=0 step_at=4 residual=0

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm_level}

* block in normal mode, inputs still
vrun run 0 {vdd}
vsettle settle 0 0
vrst rst_out 0 0
vinp inp 0 {vcm_level}
vinn inn 0 {vcm_level}
xblock vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr feedback

* bias for the tap follower
iref vdd iref 0.5u
riref vdd iref 1g
xbias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr bias

* out, 2 mV peak-to-peak times the gain of 100, about vcm
vdrive tone 0 dc 0 sin(0 {swing} {freq})
vstep drive tone pwl(0 0 {step_at} 0 {step_at+1m} {offset})
eout out xm_level drive 0 1

* xp held at vcm and xm at vcm plus the search's residual, as the closed loop holds them.
* Their own swing is the 1 mV input, a hundred times less than out's, and rectifies ten
* thousand times less.
vxm xm xm_level 0
vxm_level xm_level vcm {residual}
vxp xp xp_level 0
vxp_level xp_level vcm 0

* Cf carries about 13 pA at 100 Hz into xm, and a transient averages that to a few fA of
* error. A copy of Cf driven in antiphase from fb cancels it, and the rectified current
* stays.
einv inv vcm xblock.fb vcm -1
xcancel inv xm cap_cmim w=11.5u l=11.5u

.control
set num_threads=1

* DC curve of xp, current pushed into it against xp - vcm
dc vxp_level -0.01 0.01 0.001
wrdata rectify_dc_xp.txt i(vxp)

* still
op
let still_xm_fa = 1e15 * i(vxm)
let still_xp_fa = 1e15 * i(vxp)
print still_xm_fa still_xp_fa

* The pseudo-resistor's inner nodes take about a second to settle at slow, so averaging
* starts after 0.8 to 1 s. Under the swing the pseudo-resistor conducts more on average
* than at DC, so its slope against out's DC is taken under the swing: out steps up by 2 mV
* in the middle of the 10 Hz run. A second operating point there would not always
* converge at slow.

* Each run goes on past its last window, because an average that ends at the run's last
* point reads low. The 10 Hz run takes 500 points a period and the 100 Hz run 250, with
* longer windows; 100 points a period left 0.3 mV of integration error at slow.

* 10 Hz, two windows of 15 periods, then 15 periods a second after the step
alterparam offset = 2m
reset
tran 0.2m 6.6 0 0.2m
meas tran avg_xm_10hz_0_a avg i(vxm) from=1.0 to=2.5
meas tran avg_xm_10hz_0_b avg i(vxm) from=2.5 to=4.0
meas tran avg_xp_10hz_0_a avg i(vxp) from=1.0 to=2.5
meas tran avg_xp_10hz_0_b avg i(vxp) from=2.5 to=4.0
meas tran avg_xm_10hz_2_b avg i(vxm) from=5.0 to=6.5
meas tran avg_xp_10hz_2_b avg i(vxp) from=5.0 to=6.5

* 100 Hz, two windows of 40 periods after 0.8 s
alterparam freq = 100
alterparam offset = 0
reset
tran 40u 1.65 0 40u
meas tran avg_xm_100hz_0_a avg i(vxm) from=0.8 to=1.2
meas tran avg_xm_100hz_0_b avg i(vxm) from=1.2 to=1.6
meas tran avg_xp_100hz_0_a avg i(vxp) from=0.8 to=1.2
meas tran avg_xp_100hz_0_b avg i(vxp) from=1.2 to=1.6
.endc

.end

