orpecgamp gate_current: gate current of one input device in normal mode
* Probes a device inside the core, so it runs on the schematic alone (--schematic).
.include circuits/channel.spice
.param code=16 settle_level=0
.include benches/normal_mode.inc

vsig_p es_p sig_cm 0
vsig_n es_n sig_cm 0
vsig_cm sig_cm 0 0.38

.control
* normal mode puts xp and xm behind teraohms, and Newton needs these to converge there
option abstol=1e-15 itl1=2000 srcsteps=200
op
let ig_input_pa = (@n.xdut.xcore.xota.xt3a.nsg13_hv_pmos[igcs] + @n.xdut.xcore.xota.xt3a.nsg13_hv_pmos[igcd]) * 1e12
print ig_input_pa
.endc
.end
