# Latch strobes in the model bench's long transients

The model bench first strobed the latch late in each 40 us step of its settle-state sweep, to find the latch's offset from the code at which cmp turns to 0. At slow, two of three samples stopped with "timestep too small" at a strobe edge, once at code 18 and once at code 31, and a third at its operating point. Slower strobe edges (50 ns, then 200 ns) and reltol 1e-5 through the sweep each moved the failure to another strobe or left it in place. Keeping cmp away from d_cosim while the parameters drive the controls (a B source scaled by sel ahead of the bridge) cured one sample and not the other.

Fix: the sweep has no strobe. The latch's offset comes from a bisection over the codes, five short runs of 34 us, each entering the settle state at 5 us from the reset state, strobing once at 30 us and ending 4 us later. All nine runs at three corners and three seeds then finished, in 213 to 236 s each.
