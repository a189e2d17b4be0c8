orpecgamp gate_current: gate current of one input device, core at its channel operating point
* Probes a device inside the core, so it runs on the schematic alone (--schematic).
* The bench loop holds both inputs at vcm and out at vcm, as in the settled channel.
.param code=16

vdd vdd 0 {vdd}
vcm vcm 0 0.38
iref vdd iref 0.5u
riref vdd iref 1g
Xbias vdd 0 iref ib_tail ib_casc ib_dac ib_fb ib_pr bias
Xcore vdd 0 vcm xm out ib_tail ib_casc ib_dac vdd c0 c1 c2 c3 c4 core
cload out 0 2p
exm xm 0 out 0 1

vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

.control
op
let ig_input_pa = (@n.xcore.xota.xt3a.nsg13_hv_pmos[igcs] + @n.xcore.xota.xt3a.nsg13_hv_pmos[igcd]) * 1e12
print ig_input_pa
.endc
.end
