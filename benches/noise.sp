orpecgamp noise: input-referred noise of the settled channel, 1 Hz to 500 Hz
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.include benches/op_aids.inc

vsig_p es_p sig_cm dc 0 ac 1
vsig_n es_n sig_cm dc 0
vsig_cm sig_cm 0 0.38

.control
* normal mode puts xp and xm behind teraohms, and Newton needs these to converge there
option abstol=1e-15 itl1=2000 srcsteps=200
op
noise v(out) vsig_p dec 20 1 500 1
setplot noise2
let input_uvrms = inoise_total * 1e6
print input_uvrms
echo "device shares of the output noise, V^2 from 1 Hz to 500 Hz:"
print all
.endc
.end
