orpecgamp normal_dc: output DC in normal mode against the settle state, at one code
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.include benches/op_aids.inc

* electrodes still
vsig_p es_p sig_cm 0
vsig_n es_n sig_cm 0
vsig_cm sig_cm 0 0.38

* One unit of current across each aid, for the step from the aided point to the free one
ij_xm xdut.xm out dc 0 ac 0
ij_xp xdut.xp vcm dc 0 ac 0

.control
option abstol=1e-15 itl1=2000 srcsteps=200

* normal mode with the aids, which carry what the pseudo-resistors would have to
op
let aided_mv = 1000 * (v(out) - v(vcm))
let aid_xm_aa = 1e18 * i(lop_xm)
let aid_xp_aa = 1e18 * i(lop_xp)
print aided_mv aid_xm_aa aid_xp_aa
set aided = $&aided_mv
set aid_xm = $&aid_xm_aa
set aid_xp = $&aid_xp_aa

* Without the aids each current has to flow through the channel instead. The response of
* out to a current across each aid comes from an AC point at 1 nHz, where the capacitors
* are below 2e-19 S and the aids, made 1e30 H, below 2e-22 S. One linear step is enough,
* since the point moves by millivolts.
alter lop_xm = 1e30
alter lop_xp = 1e30
alter @ij_xm[acmag] = 1
ac lin 1 1e-9 1e-9
let z_xm_tohm = real(v(out)) / 1e12
print z_xm_tohm
set z_xm = $&z_xm_tohm
alter @ij_xm[acmag] = 0
alter @ij_xp[acmag] = 1
ac lin 1 1e-9 1e-9
let z_xp_tohm = real(v(out)) / 1e12
print z_xp_tohm
let normal_dc_mv = $aided - ($aid_xm * $z_xm + $aid_xp * z_xp_tohm) * 1e-3
print normal_dc_mv

* the same code in the settle state, where the dc_error row reads it
alterparam settle_level = 1
reset
op
let settle_dc_mv = 1000 * (v(out) - v(vcm))
print settle_dc_mv
.endc
.end
