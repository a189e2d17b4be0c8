# DC shift under a signal on the teraohm nodes

A continuous 2 mV peak-to-peak input moved the output's DC, because junctions and pseudo-resistor elements that the output swing reaches conduct more in one direction than in the other, and their average current flows through teraohms. The first netlist read 5.12 mV at fast, 10.1 mV at typical and 15.0 mV at slow on the rectify bench, against the 0.5 mV of the rectified_shift row, and the closed channel at fast settled at 4.78 mV (`make rectify-long`).

Cause: at fast about 2 fA came from S_m, whose body on fb rectified the whole output swing into xm. At typical and slow the pseudo-resistor divider that held the feedback pseudo-resistor's gate and well at the midpoint of fb and vcm was too slow to follow 10 Hz and 100 Hz, so the gate and well stood still and the elements conducted evenly in the swing (design review R17).

## Attempts that failed

These were probed on the feedback block alone at fast, out driven 0.1 V in amplitude at 100 Hz about vcm, xm held, and Cf's current cancelled (see `rectify-bench.md`). The pseudo-resistor had one well and gate per element, on the odd taps of an eight-pair divider from fb to vcm. The current is the rectified part pushed into xm, positive inward.

| change | rectified current into xm | result |
|---|---|---|
| S_m's body on fb | -1.81 fA | |
| S_m's body on vcm | +0.25 fA | S_m's share gone, and the normal-mode operating point fails at typical and slow |
| as above, taps ideal sources | -0.04 fA | the divider's taps follow at fast (24.96 of 25 mV) but swing 0.3 mV of 25 at slow, 100 Hz |
| as above, 1 pF cmim across each divider section | +0.52 fA | the taps reach 22 of 25 mV at slow, and a tap error in phase with the swing costs about 0.6 mV per percent at fast |

A divider pair of thin-oxide devices at zero Vgs is 0.66 TOhm at slow and 0.65 GOhm at fast, so any size that follows 100 Hz at slow loads out too much at fast.

S_m alone from xm to fb with its body on vcm, the taps below in place, read 0.14 mV at fast but 2.99 mV at typical. When fb falls below vcm, S_m's junction on fb is forward biased and its channel conducts far more than when fb rises, so the off switch rectifies by itself.

## Fix

- Each of the four elements of the feedback pseudo-resistor has its own well, and its gate and well sit on a tap at its own midpoint (1/8, 3/8, 5/8 and 7/8 of the way from vcm to fb). A unity follower of fb drives an rhigh string of eight 500 kOhm segments to vcm, and the taps come from the string. The string follows at any frequency and does not spread over the corners. The follower's gain error is under 0.2 % at every corner, and its offset moves the taps by a fraction of a millivolt, which changes the resistance but leaves the conduction odd.
- S_m is the inner half of a T. In normal mode the middle node is held at vcm, so S_m holds no voltage while out swings. On entering normal mode S_m opens first, while the outer half still holds the middle node on fb, so S_m's charge splits as S_p's does. The outer half then opens and the middle node goes to vcm, break before make.

The rectify bench reads 0.11 mV at fast and 0.11 mV at typical with this netlist.

## The closed channel at fast

The closed channel at fast, code 16, without mismatch, under a continuous 2 mV peak-to-peak 100 Hz tone, was compared with the same run without the tone (`benches/rectify_long.sp`). Its figure moved with the transient's step, so the step was halved three times (`signoff sim` of that bench with the step changed, fast, one run each):

| step | shift at 3.5 s |
|---|---|
| 100 us | -0.58 mV |
| 50 us | -0.69 mV (`make rectify-long`, `doc/runs/rectify_long.txt`) |
| 25 us | -0.88 mV |
| 12.5 us | -0.92 mV |

The last halving moved it by 0.05 mV, so the closed channel settles about 0.9 mV from its level without the tone, against the rectify bench's 0.32 mV at fast and the 0.5 mV of rectified_shift. In the 12.5 us pair each run moved by at most 0.03 mV over its last second, so the figure is a steady shift and not a difference in settling. The rectify bench drives out ideally and holds xp and xm, and the closed channel therefore has a mechanism of about 0.6 mV that the bench leaves out.

Its largest part is the channel's own DC residual. In normal mode xm and fb sit at vcm plus the OTA's residual offset, -0.44 mV at fast at code 16, while the bottom of the tap string sits on vcm. Every element's gate and well then sit below the middle of its channel, and its conduction is no longer odd in the swing. The rectify bench with xm and out's DC both moved by the residual read, at fast and 10 Hz / 100 Hz:

| xm and out's DC against vcm | shift at 10 Hz | shift at 100 Hz |
|---|---|---|
| -0.44 mV | -0.48 mV | -0.45 mV |
| 0 | -0.32 mV | -0.31 mV |
| +0.44 mV | -0.17 mV | -0.16 mV |

That is about 0.35 mV of shift for each mV of DC residual. In the closed channel the shift itself moves the DC further the same way, so the two feed each other, and solving for that gives about -0.7 mV of the -0.92 mV. The rest is not accounted for.

A probe confirmed it. With the string's bottom on an ideal buffer of xm in place of vcm (a scratch copy of the generated netlist, not committed), the closed channel at fast read 0.14 mV with the 50 us step, against 0.69 mV with the string on vcm (`signoff sim` of the rectify_long bench, fast).

Next step: the string's bottom must follow the DC of xm and fb and not vcm, for example through a second follower with a thick-oxide input on xm, since a thin-oxide gate on xm draws picoamperes. The rectify bench must then hold xm and out at the residual as well, at the worst residual that dc_error allows. Still open.
