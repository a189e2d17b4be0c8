* orpecgamp core, OTA and trim DAC (the drawn block)
.subckt core vdd vss inp inm out ib_tail ib_casc ib_dac run c0 c1 c2 c3 c4
Xota vdd vss inp inm out ib_tail ib_casc trim_l trim_r ota
Xdac vdd vss ib_dac run c0 c1 c2 c3 c4 trim_l trim_r trimdac
.ends core
