# Tap follower offset and the leakage row

In a probe with ideal sources in place of the follower's taps, the feedback block drew 6e-21 A into xm at fast, but with the follower the leakage row read up to 0.265 mV at fast (sample 2 of 8, first CI run of the tapped block), against its 0.2 mV limit. The follower's offset (0.85 mV sigma at fast with a 1/16 um NMOS mirror) moves every tap's DC by a share of it, so the junctions of the chain's elements no longer sit at zero bias and their currents reach xm.

A longer pair left the spread where it was (0.93 mV sigma with 16/16 um against 0.85 mV with 16/8 um), so the mirror sets it. A 2/32 um mirror, four times the area at the same W/L, halved the spread to 0.44 mV sigma and brought the row to 0.165 mV worst of 8 at fast. It costs gain at ff 70 C, where the follower's error grows from 0.16 % to 0.27 % and the rectify bench at fast from 0.11 mV to 0.32 mV. Longer PMOS sources and a longer pair did not win that back.

The longer mirror's larger gates left the follower 25 degrees of phase margin with a 0.5 pF Miller capacitor. 2 pF brings the unity gain to about 100 kHz and the margin to 54 degrees, which is ample for a tap that only has to follow 100 Hz.
