orpecgamp plot_ac: closed-channel gain against frequency for the datasheet
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc
.include benches/op_aids.inc

vsig_p es_p sig_cm dc 0 ac 0.5
vsig_n es_n sig_cm dc 0 ac -0.5
vsig_cm sig_cm 0 0.38

.control
set num_threads=1
* same aids as the ac bench
option abstol=1e-15 itl1=2000 srcsteps=200
op
ac dec 20 1e-4 1e6
let gain_db_curve = db(v(out))
meas ac gain_db find gain_db_curve at=10
wrdata plot_ac.data gain_db_curve
.endc
.end
