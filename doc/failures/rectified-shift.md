# DC shift under a signal on the teraohm nodes

A continuous 2 mV peak-to-peak input moves the output's DC, because junctions and pseudo-resistor elements that the output swing reaches conduct more in one direction than in the other, and their average current flows through teraohms. The rectify bench reads 5.12 mV at fast, 10.1 mV at typical (at 100 Hz, -3.2 mV at 10 Hz) and 15.0 mV at slow (at 10 Hz, -11.1 mV at 100 Hz) on the current netlist, against the 0.5 mV of the rectified_shift row. The closed channel at fast settles at 4.78 mV (`make rectify-long`).

Cause: at fast most of it comes from S_m, whose body on fb rectifies the whole output swing into xm (1.8 fA of the 2.0 fA that the block draws at 0.1 V of amplitude and 100 Hz). At typical and slow the midpoint divider of the feedback pseudo-resistor is too slow to follow 10 Hz and 100 Hz, so the gate and well of the elements stand still and their conduction becomes even in the swing, which is the case of design review R17.

## Attempts

These were probed with the feedback block alone, out driven 0.1 V in amplitude about vcm and xm held, with Cf's current cancelled (see the note on the bench).

| change | rectified current into xm, fast, 100 Hz | result |
|---|---|---|
| S_m's body on vcm | from 2.0 to 0.25 fA, S_m's share gone | the normal-mode operating point fails at typical and slow |
| one well and gate per element, on the odd taps of an eight-pair divider from fb to vcm | 0.25 fA, or 0.04 fA with ideal taps | the taps follow at fast (24.96 of 25 mV) but swing 0.3 mV of 25 at slow, 100 Hz |
| as above with 1 pF cmim caps across each divider section | 0.41 fA | the taps reach 22 of 25 mV at slow, and the error in phase with the swing costs about 0.6 mV at fast per percent |
| S_m's body on the divider's first tap | | converges at typical, fails at slow |

A divider of thin-oxide pairs at zero Vgs is 0.66 TOhm a pair at slow and 0.65 GOhm at fast, so any size that follows 100 Hz at slow loads out too much at fast. Every one of these netlists also left the small-signal benches without a normal-mode operating point at slow (see `normal-mode-newton.md`), so none of them is in the netlist.

Not fixed. The rectified_shift row fails at every corner.
