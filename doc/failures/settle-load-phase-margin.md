# Phase margin of the settle follower with the larger OTA

With the loads, mirrors and PMOS mirror enlarged for noise, the settle follower has 53.5 degrees of phase margin at slow (crossing at 180 kHz), against the 60 degrees of the stability_settle row.

A 9.6 pF cmim load from out to vcm, switched in only while settle is high (lv NMOS 2/0.13 um, held at vcm otherwise), lowered the crossing but not the phase: 45.2 degrees at slow (121 kHz), 60.6 at typical and 60.7 at fast. The follower's phase falls further below the crossing, which points at the mirror's pole and zero on the enlarged trim nodes. The same load through a 0.5/5 um switch (about 110 kOhm, a zero near 150 kHz) gave 56.7 degrees at slow. Larger switch resistances and a 19 pF load left the loop bench without a normal-mode operating point at slow (see `normal-mode-newton.md`). These ran with `vntol=1e-9 gminfactor=2` in a copy of the loop bench.

Not fixed. The stability_settle row fails at slow.
