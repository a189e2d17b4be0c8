# Input noise of the mirrors

The first cut read 7.4 uVrms from 1 Hz to 500 Hz at typical. The noise log put 4.9 uVrms on the PMOS mirror T5 and T7 (sg13_lv_pmos 20/8 um near weak inversion) and 4.8 uVrms on the four NMOS loads and mirrors.

Fix: T5 and T7 run in strong inversion at 6/24 um, so their gm is about a third of the pair's, and the NMOS loads and mirrors grew to 80/16 um. A larger T5 and T7 (10/40 um) read 3.9 uVrms but put their pole low enough that the settle follower had 59.6 degrees of phase margin, so 6/24 um was kept (4.4 uVrms at typical, 4.9 at fast). With T7 in strong inversion the PMOS cascode bias had to drop T7 out of triode, otherwise the cascodes T9 and T5c showed up as the largest noise sources. The cascode bias diodes went from 1/10 to 0.5/20 um.

## Attempts at the fast corner

The noise row still misses at fast by a hair. These attempts were run by hand on the channel's noise and loop benches (schematic, nominal):

| T5 T7 | loads and mirrors | noise at fast | settle phase margin at slow |
|---|---|---|---|
| 6/24 um | 80/16 um | 4.95 uVrms (5.005 in `signoff run`, with the kit's passive corners) | 60.4 deg (63.4 in `signoff run`) |
| 6/30 um | 80/16 um | 4.70 uVrms | 57.1 deg |
| 6/30 um | 60/16 um | 4.81 uVrms | 59.4 deg |
| 4/28 um | 80/16 um | 4.93 uVrms, with T7 out of saturation at slow | 58.8 deg |

None of these met both rows. The settle follower loses about 18 degrees to the pole of the load nodes and about 8 to the PMOS mirror, and a thin-oxide mirror cannot get longer without pulling p5c down onto T6c.

## Fix

T5 and T7 moved to sg13_hv_pmos at 120/8 um. The thick oxide has lower Cox and lower 1/f noise per area, and at W/L = 15 it needs 0.78 V of Vsg at slow, about what the thin-oxide mirror needed. Each device's input-referred noise fell from 2.1 to 1.4 uV. T15 went from 0.5/4 to 0.5/4.5 um to lift T8 from 14 to 25 mV above Vdsat at slow. In `signoff run` the noise is now 4.03, 3.85 and 4.48 uVrms at typical, slow and fast, and the settle phase margin 72.6, 66.9 and 70.9 degrees.

The slow-corner operating point of the small-signal benches is sensitive here. With the same devices drawn as ng=8 or ng=4 fingers, the normal-mode point at slow did not converge, so the schematic keeps ng=1 and the layout will need the same check.
