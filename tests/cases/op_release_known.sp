* Known answer for benches/op_release.inc: xm and xp behind teraohms with femtoamperes in
.subckt chains xm out xp vcm
rm1 xm pr_m1 0.375t
rm2 pr_m1 pr_m2 0.375t
rm3 pr_m2 pr_m3 0.375t
rm4 pr_m3 out 0.375t
rp1 xp pr_p1 1t
rp2 pr_p1 pr_p2 1t
rp3 pr_p2 pr_p3 1t
rp4 pr_p3 vcm 1t
rs1 vcm tap1 500k
rs2 tap1 hold2 500k
rs3 hold2 tap3 500k
rs4 tap3 hold4 500k
rs5 hold4 tap5 500k
rs6 tap5 hold6 500k
rs7 hold6 tap7 500k
rs8 tap7 out 500k
.ends chains

.subckt stand_in out vcm
ixm 0 xm 2f
ixp xp 0 1f
xfeedback xm out xp vcm chains
.ends stand_in

vout out 0 0.5
vcm vcm 0 0.38
xdut out vcm stand_in
.include RELEASE

.control
set num_threads=1
option gmin=1e-18
dc vrelease 6 30 0.5
let last = length(v(out)) - 1
let aided_xm_mv = 1000 * (v(xdut.xm)[0] - v(out)[0])
let free_xm_mv = 1000 * (v(xdut.xm)[last] - v(out)[last])
let free_xp_mv = 1000 * (v(xdut.xp)[last] - v(vcm)[last])
let free_m2_mv = 1000 * (v(xdut.xfeedback.pr_m2)[last] - v(out)[last])
let free_p1_mv = 1000 * (v(xdut.xfeedback.pr_p1)[last] - v(vcm)[last])
let aided_p1_mv = 1000 * (v(xdut.xfeedback.pr_p1)[0] - v(vcm)[0])
let free_hold4_mv = 1000 * (v(xdut.xfeedback.hold4)[last] - v(vcm)[last])
print aided_xm_mv free_xm_mv free_xp_mv free_m2_mv free_p1_mv aided_p1_mv free_hold4_mv
.endc
.end
