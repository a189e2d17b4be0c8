* Stand-in for the channel with a known return, for the test of benches/recovery.sp.
* Not a circuit of the product. The output is vcm + 0.5 mV + 100 times (inp - inn)
* through a first-order high-pass of 1 s.
* Expected: level_mv = 0.5, peak_excursion_mv = +2000, recovery_s = ln(2000 / 1.5) = 7.196
* (14.39 with the time constant doubled, a negative peak with the drive's sign swapped).
.subckt channel vdd vss inp inn vcm iref out run settle rst_out strobe c0 c1 c2 c3 c4 cmp
ediff diff vcm inp inn 1
chp diff hp 1p
rhp hp vcm 1e12
vlevel shifted vcm dc 0.5m
eamp out shifted hp vcm 100
riref iref vss 1meg
rcmp cmp vss 1meg
.ends channel
