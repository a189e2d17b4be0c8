* Known answer for benches/op_release.inc: xm and xp behind teraohms with femtoamperes in
.subckt stand_in out vcm
ixm 0 xm 2f
rxm xm out 1.5t
ixp xp 0 1f
rxp xp vcm 4t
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
print aided_xm_mv free_xm_mv free_xp_mv
.endc
.end
