# Phase margin of the settle follower with the larger OTA

With the loads, mirrors and PMOS mirror enlarged for noise, the settle follower has 53.5 degrees of phase margin at slow (crossing at 180 kHz), against the 60 degrees of the stability_settle row.

A 9.6 pF cmim load from out to vcm, switched in only while settle is high (lv NMOS 2/0.13 um, held at vcm otherwise), lowered the crossing but not the phase: 45.2 degrees at slow (121 kHz), 60.6 at typical and 60.7 at fast. The follower's phase falls further below the crossing, which points at the mirror's pole and zero on the enlarged trim nodes. The same load through a 0.5/5 um switch (about 110 kOhm, a zero near 150 kHz) gave 56.7 degrees at slow. Larger switch resistances and a 19 pF load left the loop bench without a normal-mode operating point at slow (see `normal-mode-newton.md`). These ran with `vntol=1e-9 gminfactor=2` in a copy of the loop bench.

A longer switch and a larger load moved the zero below the crossing. These ran in a copy of the loop bench that takes only the settle state, where the operating point converges:

| load | switch | slow | typical | fast |
|---|---|---|---|---|
| 4 x 2.4 pF | 0.5/5 um | 56.7 deg | 66.9 deg | 65.9 deg |
| 4 x 2.4 pF | 0.5/10 um | 62.4 deg | 69.8 deg | 68.7 deg |
| 6 x 2.4 pF | 0.5/20 um | 66.6 deg | 70.4 deg | 70.3 deg |
| 8 x 2.4 pF | 0.5/5 um | 67.0 deg | 77.2 deg | 76.0 deg |
| 8 x 2.4 pF | 0.5/15 um | 69.9 deg | 74.2 deg | 74.6 deg |

Six units behind a 0.5/20 um switch meet 63 degrees at every corner with the smallest area (9600 um2 of cmim). With it in the block, the ac and loop benches found no normal-mode operating point at typical or slow, with or without the extra options, so it is not in the netlist, and the startup bench was not run with it.

With the core extracted and the nodesets of `normal-mode-newton.md`, the six units behind the 0.5/20 um switch (with S_m's body on vcm) gave 69.2 degrees at fast in the loop bench, but the switch's 10 um2 of channel dumped its charge into xm as S_m opened, and out sat 2.6 mV below vcm for the first 100 ms of normal mode at typical. A minimum switch with a 118 kOhm rhigh resistor in series removed that (out within 0.41 mV of vcm, as before), but the ac and loop benches still found no normal-mode operating point at slow.

A return to the first-cut sizes, which met the row, was tried on the drawn core as well. The layout script does not re-flow to smaller loads (LVS and Metal2 area errors), so the enlarged devices stay.

With the extracted core the netlist without the load had 57.0 degrees at typical, and 53.5 and 56.7 degrees at slow and fast on the schematic.

Fix: once the normal-mode benches had their operating-point aids (see `normal-mode-newton.md`), the six units went back in behind 118 kOhm of rhigh (w 0.5 um, l 40 um) and a 0.3/0.13 um switch, with a second such switch holding the units at vcm outside the settle state. The loop bench then reads 66.5, 71.7 and 73.0 degrees at slow, typical and fast with the extracted core, and the normal-mode margin stays at 86.6 degrees.

Two more faults came with it. The first CI run of this load found no settle-state operating point in the loop bench at typical and in three of the trim bench's 24 runs at slow. The units' PLUS pins sat on the switched node, and the model's 55 mOhm series resistor left a node on it that only that resistor held. Turned round, with MINUS on the switched node, the trim bench converged at slow. With an NMOS switch alone, the load node floated whenever Newton pushed out up towards vdd, so the switch is now a transmission gate. The hold switch closes only after the load switch has opened (a NOR of settle and its buffer), so out never meets vcm through the two while S_m still holds xm on out.

