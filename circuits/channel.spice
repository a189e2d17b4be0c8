* orpecgamp channel, wiring only
.subckt channel vdd vss inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp
Xbias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr bias
Xcore vdd vss xp xm out ib_tail ib_casc ib_dac run c0 c1 c2 c3 c4 core
Xfeedback vdd vss inp inn vcm out xp xm run settle rst_out ib_fb ib_pr feedback
Xlatch vdd vss out vcm strobe cmp latch

* routes between the blocks, estimated
* xp and xm run about 100 um from the feedback block to the input pair
Cw_xp xp vss 10f
Cw_xm xm vss 10f
Cw_out out vss 20f
Cw_vcm vcm vss 20f
.ends channel
