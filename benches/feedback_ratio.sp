Feedback block alone: Cin over Cf of each side at 1 kHz, normal mode
* xp and xm are held at vcm by 0 V sources, so each source's current is the charge that the
* one driven net couples into its node, through every path of the block.
.include circuits/feedback.spice
.include circuits/bias.spice
.param vcm_level=0.38

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc {vcm_level} ac 0
vinp inp 0 dc {vcm_level} ac 0
vinn inn 0 dc {vcm_level} ac 0
vout out 0 dc {vcm_level} ac 0
vxp xp 0 {vcm_level}
vxm xm 0 {vcm_level}

* normal mode
vrun run 0 {vdd}
vsettle settle 0 0
vrst rst_out 0 0
xblock vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr feedback

* tap follower and replica bias
iref vdd iref 0.5u
riref vdd iref 1g
xbias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr bias

.control
set num_threads=1
op

* Cin: each input alone
alter @vinp[acmag] = 1
ac lin 1 1k 1k
let cin_p_ff = 1e15 * imag(i(vxp)) / (2 * pi * 1k)
set cin_p_ff = $&cin_p_ff
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 1k 1k
let cin_m_ff = 1e15 * imag(i(vxm)) / (2 * pi * 1k)
set cin_m_ff = $&cin_m_ff

* Cf: vcm for xp, and out for xm through the closed loop switch to fb
alter @vinn[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 1k 1k
let cf_p_ff = 1e15 * imag(i(vxp)) / (2 * pi * 1k)
set cf_p_ff = $&cf_p_ff
alter @vcm[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 1k 1k
let cf_m_ff = 1e15 * imag(i(vxm)) / (2 * pi * 1k)

let cin_p_ff = $cin_p_ff
let cin_m_ff = $cin_m_ff
let cf_p_ff = $cf_p_ff
let ratio_p = cin_p_ff / cf_p_ff
let ratio_m = cin_m_ff / cf_m_ff
print cin_p_ff cf_p_ff cin_m_ff cf_m_ff
print ratio_p ratio_m
.endc

.end
