* Stand-in for the channel with known DC paths, for the test of the normal_dc_mv
* measurement in benches/normal_dc.sp. Not a circuit of the product.
* The amplifier's output is vcm + 1e5 (xp + 1 mV - xm). In normal mode xm has 2 POhm to out
* and 8 POhm to vcm and loses 1 aA, xp has 1 POhm to vcm and loses 2 aA. The settle state
* closes xm onto out and xp onto vcm.
* Expected: settle_dc_mv = 1.000, aided_mv = 1.000, aid_xm_aa = -1.125, aid_xp_aa = -2.0,
* z_xm_tohm = 2000, z_xp_tohm = -1250, normal_dc_mv = 0.750 (1.25 with the step's sign
* swapped, 3.25 with the xm aid alone removed).
.subckt channel vdd vss inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp
vos xp_offset xp dc 1m
eamp out vcm xp_offset xm 1e5
rpr out xm 2e15
rt xm vcm 8e15
rp xp vcm 1e15
ileak_m xm vss dc 1e-18
ileak_p xp vss dc 2e-18
s_m xm out settle vss settle_switch
s_p xp vcm settle vss settle_switch
.model settle_switch sw vt=0.6 vh=0.1 ron=1 roff=1e30
cin_m inn xm 20p
cin_p inp xp 20p
cf out xm 200f
riref iref vss 1meg
rcmp cmp vss 1meg
.ends channel
