# Normal-mode operating point under mismatch

With the pseudo-resistor of set conductance, a plain `op` in normal mode converged at every corner without mismatch, but not in every seed: three of the five cmrr seeds at typical, and the startup bench's point at slow seed 2, ended in "Transient op failed, timestep too small", with the Newton iterate full of NaN.

| attempt | result |
|---|---|
| plain `op` | fails at slow seed 2 and in three cmrr seeds |
| release by a dc sweep of a conductance from xm to out and xp to vcm, from 1 nS to 1e-30 S | its first point fails at slow seed 2 |
| the same with `.nodeset` of xp, xm and out at 0.38 V | slow seed 2 converges, but the nodeset also moves the search's transient, which then stops with "timestep too small" at 168 us at fast seed 4 |
| the same with `.nodeset` of xp and xm alone | fast seed 4 runs, slow seed 2 fails again |
| release from 1 uS, with out tied to vcm as well, no nodeset | slow seeds 1 and 2 and fast seeds 1 to 4 converge |
| as above with abstol at 1e-15 | the first point falls to the transient op at every corner |

Fix: the last row but one (`benches/op_release.inc`). The small-signal benches keep their inductor aids, since the cmrr seeds do not converge without them.
