* Stand-in for the feedback block whose rectified current falls with frequency, for the
* test of the worst-frequency pick in benches/rectify.sp. Not a circuit of the product.
* Into xm 0.4 pA/V^2 times the square of out - vcm low-passed at 31.83 Hz, through 1 TOhm.
* Expected: -1.820 mV at 10 Hz (|H|^2 = 0.9101), -0.184 mV at 100 Hz (0.0920).
.subckt feedback vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr
rfb_node out fb 1m
rfb out xm 1e12
cfb out xm 200f
eswing swing 0 out vcm 1
rlow swing low 1meg
clow low 0 5n
brect_m 0 xm i=0.4p*v(low)*v(low)
rin xp vcm 2e12
.ends feedback

.subckt cap_cmim plus minus w=1u l=1u
c plus minus 200f
.ends cap_cmim

.subckt bias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr
riref iref vss 1meg
rfb ib_fb vss 1meg
.ends bias
