orpecgamp core_gain: open-loop DC gain of the core with bench bias currents and a 2 pF load
* The bench currents are those of the bias block (0.5, 0.3 and 0.2 uA), drawn out of the
* core's diode pins. A 1 TH inductor closes the loop at DC so out sits near vcm, and at
* 0.1 Hz it is far above the OTA's output resistance.
.param code=16

vdd vdd 0 {vdd}
vcm vcm 0 0.38
itail ib_tail 0 0.5u
icasc ib_casc 0 0.3u
idac ib_dac 0 0.2u

xdut vdd 0 inp inm out ib_tail ib_casc ib_dac run c0 c1 c2 c3 c4 core
cload out 0 2p

* DC loop and input
vin inp vcm dc 0 ac 1
lservo out inm 1e12
cservo inm 0 1

* normal mode, code at mid scale
vrun run 0 {vdd}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

.control
op
let out_mv = (v(out) - v(vcm)) * 1000
print out_mv
ac dec 10 0.1 10
meas ac gain_db find vdb(out) at=0.1
.endc
.end
