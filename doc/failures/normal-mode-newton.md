# Normal-mode operating point after changes to the feedback block

The ac, loop and other small-signal benches take an operating point in normal mode, where xp and xm sit behind 3 to 500 TOhm. With the committed feedback block it converges by dynamic gmin stepping at every corner. After each of these changes it no longer did at slow, and for most of them at typical as well: S_m's body on vcm, the pseudo-resistor with one well and gate per element, and a switched load on out that is open in normal mode. ngspice then ran dynamic gmin, true gmin and source stepping, and a transient operating point, which stopped with "timestep too small" and NaN on every node. A nodeset of 0.38 V on xp, xm and out, 100 gmin steps, KLU, and an operating point in the settle state first did not help.

Adding `vntol=1e-9 gminfactor=2` to the benches' option line recovered the committed pseudo-resistor with a 9.6 pF switched load at typical and slow (ac bench), but not the per-element pseudo-resistor at slow, nor the load of six units behind a 0.5/20 um switch in the loop bench at typical and slow.

With the core extracted, the committed netlist lost its normal-mode operating point too: at typical in the ac bench, and at slow in every small-signal bench. Three changes recovered it at every corner. `vntol=1e-7` in the configuration's options let dynamic gmin stepping finish at typical. A nodeset of 0.38 V on every teraohm node (xp, xm, out, fb, the divider tap wfb and the three inner nodes of each pseudo-resistor) and of 0 V on the latch's hold node recovered slow, where a nodeset on xp, xm and out alone had not. The loop bench, which had its own flat copy of the channel, still failed with the same nodesets, and it failed even with the channel's hierarchy until its break source sat inside the copied subcircuit with a nodeset on the core's output as well. The node order that ngspice's sparse solver gets from the hierarchy decides the outcome, so the loop bench now keeps the channel's hierarchy. Its injection now runs as a current across a 1 Ohm break, so no source sits in the loop at DC, and it changes state by alter rather than by reset. That converges at typical and fast but still not at slow, where KLU, `gminfactor=2` and `vntol=1e-9` did not help either, so the stability rows have no figure at slow.

The feedback repairs above still failed at slow with these nodesets, so they were not in the netlist then.

## Cause and fix

At slow the feedback pseudo-resistor is 2.3 POhm, mostly the PSP model's fixed 1 fS between drain and source of each element, and every off switch adds as much again. Newton's steps on xp and xm then carry more rounding than its tolerance. With the taps of the new feedback block, the ac bench failed at slow even with all 316 nodes set from a solution found at reltol 1e-2, and with 100 TOhm helper resistors across both pseudo-resistors.

Fix: the small-signal benches (ac, noise, cmrr, loop) put a 1e24 H inductor from xm to out and from xp to vcm (`benches/op_aids.inc`). At DC each is a short, so the operating point has xm at out and xp at vcm, where the pseudo-resistors carry no current. At 0.1 mHz each is 6e20 Ohm. In a probe at fast, where the operating point also converges without them, the ac bench read the same gain and band with and without them (f_low 0.2481 against 0.2481 Hz). A transient can't take such an inductor (its first step fails), so the transient benches (thd, supply, rectify_long) start in the settle state, whose operating point converges, and enter normal mode after 20 to 50 us, as the channel does after its search. Every normal-mode bench now converges at every corner, the loop bench included.
