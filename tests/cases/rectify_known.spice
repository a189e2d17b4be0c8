* Stand-in for the feedback block with known rectified currents, for the test of the
* rectified_shift_mv measurement in benches/rectify.sp. Not a circuit of the product.
* Into xm k (out - vcm)^2 with k = 0.4 pA/V^2, 2 fA at 0.1 V of amplitude, through 1 TOhm to out.
* Into xp 0.5 fA the same way, through 2 TOhm to vcm. A still 1 fA into xm must not count.
* Expected at both frequencies: -2 mV from xm plus 1 mV from xp, printed as 1 mV.
.subckt feedback vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr
rfb_node out fb 1m
rfb out xm 1e12
cfb out xm 200f
brect_m 0 xm i=0.4p*(v(out)-v(vcm))*(v(out)-v(vcm))
ileak_m 0 xm dc 1f
rin xp vcm 2e12
brect_p 0 xp i=0.1p*(v(out)-v(vcm))*(v(out)-v(vcm))
.ends feedback

.subckt cap_cmim plus minus w=1u l=1u
c plus minus 200f
.ends cap_cmim

.subckt bias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr
riref iref vss 1meg
rfb ib_fb vss 1meg
.ends bias
