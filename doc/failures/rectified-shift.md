# DC shift under a signal on the teraohm nodes

A continuous 2 mV peak-to-peak input moves the output's DC, because junctions and pseudo-resistor elements that the output swing reaches conduct more in one direction than in the other, and their average current flows through teraohms. The rectify bench reads 5.12 mV at fast, 10.1 mV at typical (at 100 Hz, -3.2 mV at 10 Hz) and 15.0 mV at slow (at 10 Hz, -11.1 mV at 100 Hz) on the current netlist, against the 0.5 mV of the rectified_shift row. The closed channel at fast settles at 4.78 mV (`make rectify-long`).

Cause: at fast the block draws 3.4 fA from xm under 0.1 V of output amplitude, and about 2 fA of it is S_m's, whose body on fb rectifies the whole output swing into xm. At typical and slow the divider that holds the feedback pseudo-resistor's gate and well at the midpoint of fb and vcm is too slow to follow 10 Hz and 100 Hz, so the gate and well stand still and the elements conduct evenly in the swing, the case of design review R17.

## Attempts

These were probed on the feedback block alone at fast, out driven 0.1 V in amplitude at 100 Hz about vcm, xm held, and Cf's current cancelled (see `rectify-bench.md`). The pseudo-resistor had one well and gate per element, on the odd taps of an eight-pair divider from fb to vcm. The current is the rectified part pushed into xm, positive inward.

| change | rectified current into xm | result |
|---|---|---|
| S_m's body on fb | -1.81 fA | |
| S_m's body on vcm | +0.25 fA | S_m's share gone, and the normal-mode operating point fails at typical and slow |
| as above, taps ideal sources | -0.04 fA | the divider's taps follow at fast (24.96 of 25 mV) but swing 0.3 mV of 25 at slow, 100 Hz |
| as above, 1 pF cmim across each divider section | +0.52 fA | the taps reach 22 of 25 mV at slow, and a tap error in phase with the swing costs about 0.6 mV per percent at fast |
| S_m's body on the divider's first tap | | converges at typical, fails at slow |

The bench read the last netlist of the table, with the settle load of `settle-load-phase-margin.md`, at 0.63 mV at fast (+0.28 mV at 10 Hz, -0.63 mV at 100 Hz) and 27.0 mV at typical (-1.7 mV at 10 Hz, -27.0 mV at 100 Hz). At slow its run did not finish within 14 minutes.

A divider pair of thin-oxide devices at zero Vgs is 0.66 TOhm at slow and 0.65 GOhm at fast, so any size that follows 100 Hz at slow loads out too much at fast. Every one of these netlists also left the small-signal benches without a normal-mode operating point at slow (see `normal-mode-newton.md`), so none of them is in the netlist.

Not fixed. The rectified_shift row fails at every corner.
