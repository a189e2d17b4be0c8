* Stand-in for the test of benches/normal_dc.sp with no channel in it, a missing input.
* Not a circuit of the product. Expected: no figure.
.subckt amplifier in out
e out 0 in 0 1
.ends amplifier
