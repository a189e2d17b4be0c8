orpecgamp plot_noise: input-referred noise density of the settled channel
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.include benches/op_aids.inc

vsig_p es_p sig_cm dc 0 ac 1
vsig_n es_n sig_cm dc 0
vsig_cm sig_cm 0 0.38

.control
set num_threads=1
* same aids as the noise bench
option abstol=1e-15 itl1=2000 srcsteps=200
op
noise v(out) vsig_p dec 20 0.1 1e4 1
setplot noise1
let density_nv = inoise_spectrum * 1e9
wrdata plot_noise.data density_nv
.endc
.end
