* Pseudo-resistor, off-switch and low-corner bench of the feedback block
.include circuits/feedback.spice

* Teraohm nodes need gmin well below the default, and abstol near the OSDI current noise.
.options gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-9
.param vcm_level=0.38

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm_level}

* block in normal mode, xm held at vcm, out driven
vrun run 0 {vdd}
vsettle settle 0 0
vrst rst_out 0 0
vinp inp 0 {vcm_level}
vinn inn 0 {vcm_level}
vxp xp 0 dc {vcm_level} ac 1
vxm xm 0 {vcm_level}
vout out 0 dc {vcm_level} ac 1
xblock vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr feedback

* bias for the tap follower and the pseudo-resistors' replica
iref vdd iref 0.5u
riref vdd iref 1g
xbias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr bias

* a second bias and replica servo for the pseudo-resistors alone below
iref2 vdd iref2 0.5u
riref2 vdd iref2 1g
xbias2 vdd vss iref2 ib_tail2 ib_casc2 ib_dac2 ib_fb2 ib_pr2 bias
xprctl ib_pr2 gate_bias cas_bias vdd vss feedback_prctl

* feedback pseudo-resistor alone, each element's well at its midpoint as in the block
vpr_a pr_a 0 {vcm_level}
vpr_b pr_b 0 dc {vcm_level} ac 1
vpr_t1 pr_t1 0 dc {vcm_level} ac 0.125
vpr_t3 pr_t3 0 dc {vcm_level} ac 0.375
vpr_t5 pr_t5 0 dc {vcm_level} ac 0.625
vpr_t7 pr_t7 0 dc {vcm_level} ac 0.875
vpr_h2 pr_h2 0 dc {vcm_level} ac 0.25
vpr_h4 pr_h4 0 dc {vcm_level} ac 0.5
vpr_h6 pr_h6 0 dc {vcm_level} ac 0.75
xpr pr_a pr_b pr_n1 pr_n2 pr_n3 pr_t1 pr_t3 pr_t5 pr_t7 pr_h2 pr_h4 pr_h6 gate_bias cas_bias vdd vss feedback_pseudores

* input pseudo-resistor alone
vin_a in_a 0 dc {vcm_level} ac 1
xprin in_a vcm in_n1 in_n2 in_n3 vcm vcm vcm vcm vcm vcm vcm gate_bias cas_bias vdd vss feedback_pseudores

* S_m alone, off, with its body on the far side, held at vcm as the T holds it
vsw_a sw_a 0 dc {vcm_level} ac 1
vsw_b sw_b 0 {vcm_level}
xsw sw_a sw_b vss sw_b vdd vss feedback_inswitch

.control
set noaskquit

* levels, kept as variables because vectors stay in their own plot
op
let level = v(vcm)
let above = level + 0.1
let below = level - 0.1
let t1_above = level + 1 * 0.0125
let t1_below = level - 1 * 0.0125
let t3_above = level + 3 * 0.0125
let t3_below = level - 3 * 0.0125
let t5_above = level + 5 * 0.0125
let t5_below = level - 5 * 0.0125
let t7_above = level + 7 * 0.0125
let t7_below = level - 7 * 0.0125
set level = $&level
set above = $&above
set below = $&below
set t1_above = $&t1_above
set t1_below = $&t1_below
set t3_above = $&t3_above
set t3_below = $&t3_below
set t5_above = $&t5_above
set t5_below = $&t5_below
set t7_above = $&t7_above
set t7_below = $&t7_below

* DC current that the block's junctions and off switches push into xp and xm, at 0 V
* across the pseudo-resistors. Positive flows out of the node into the holding source.
let leak_xm_fa = 1e15 * i(vxm)
let leak_xp_fa = 1e15 * i(vxp)
print leak_xm_fa leak_xp_fa
set leak_xm_fa = $&leak_xm_fa
set leak_xp_fa = $&leak_xp_fa

* small-signal conductance at 0 V
ac lin 1 1e-6 1e-6
let g_block = real(i(vxm))
let g_pr = real(i(vpr_a))
let g_sw = -real(i(vsw_a))
let pr_tohm_0 = 1e-12 / g_pr
let pr_in_tohm_0 = -1e-12 / real(i(vin_a))
let xm_tohm_0 = 1e-12 / g_block
let sw_off_ps = 1e12 * g_sw
let sw_off_ratio = g_pr / g_sw
let xp_tohm_0 = -1e-12 / real(i(vxp))
print pr_tohm_0 pr_in_tohm_0 xm_tohm_0 xp_tohm_0 sw_off_ps sw_off_ratio
set g_block = $&g_block

* Leakage error at the output. In the closed loop each current flows through its node's
* resistance to ground: xp moves by I_xp R_xp and out follows it at DC, while out moves
* by I_xm R_xm to carry I_xm through the feedback pseudo-resistor. The two may cancel,
* so the figure adds their magnitudes. fA times TOhm is mV.
let leakage_error_mv = (abs($leak_xm_fa) * xm_tohm_0 + abs($leak_xp_fa) * xp_tohm_0)
print leakage_error_mv

* feedback capacitance at mid band
ac lin 1 10 10
let cf_ff = 1e15 * imag(i(vxm)) / (2 * pi * 10)
let f_low_est_hz = $g_block / (2 * pi * cf_ff * 1e-15)
print cf_ff f_low_est_hz

* 0.1 V across, the midpoint following
alter vout dc = $above
alter vpr_b dc = $above
alter vpr_t1 dc = $t1_above
alter vpr_t3 dc = $t3_above
alter vpr_t5 dc = $t5_above
alter vpr_t7 dc = $t7_above
op
ac lin 1 1e-6 1e-6
let pr_tohm_p100 = 1e-12 / real(i(vpr_a))
let xm_tohm_p100 = 1e-12 / real(i(vxm))
print pr_tohm_p100 xm_tohm_p100

alter vout dc = $below
alter vpr_b dc = $below
alter vpr_t1 dc = $t1_below
alter vpr_t3 dc = $t3_below
alter vpr_t5 dc = $t5_below
alter vpr_t7 dc = $t7_below
op
ac lin 1 1e-6 1e-6
let pr_tohm_m100 = 1e-12 / real(i(vpr_a))
let xm_tohm_m100 = 1e-12 / real(i(vxm))
print pr_tohm_m100 xm_tohm_m100

* same conductance with gmin a hundred times lower
alter vout dc = $level
alter vpr_b dc = $level
alter vpr_t1 dc = $level
alter vpr_t3 dc = $level
alter vpr_t5 dc = $level
alter vpr_t7 dc = $level
option gmin=1e-17
op
ac lin 1 1e-6 1e-6
let gmin_shift_pct = 100 * abs(real(i(vxm)) / $g_block - 1)
print gmin_shift_pct
.endc

.end
