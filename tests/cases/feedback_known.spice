* Stand-in for the feedback block with known leakage and resistances, for the test of the
* leakage_error_mv measurement in benches/feedback_pr.sp. Not a circuit of the product.
* Expected: leak_xm_fa = -0.05 (drawn out of xm), leak_xp_fa = 0.02 (pushed into xp),
* xm_tohm_0 = 2, xp_tohm_0 = 3, leakage_error_mv = 0.05 * 2 + 0.02 * 3 = 0.16.
.subckt feedback vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr
rfb_node out fb 1m
rfb out xm 2e12
cfb out xm 200f
ileak_m xm vss dc 0.05f
rin xp vcm 3e12
ileak_p vss xp dc 0.02f
.ends feedback

.subckt feedback_pseudores a b n1 n2 n3 tap1 tap3 tap5 tap7 hold2 hold4 hold6 gate_bias cas_bias vdd vss
r a b 1e12
.ends feedback_pseudores

.subckt feedback_prctl ib_pr gate_bias cas_bias vdd vss
rg gate_bias vss 1meg
rc cas_bias vss 1meg
.ends feedback_prctl

.subckt feedback_inswitch a b gate body vdd vss
r a b 100e12
.ends feedback_inswitch

.subckt bias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr
riref iref vss 1meg
rfb ib_fb vss 1meg
.ends bias
