# Input noise of the mirrors

The first cut read 7.4 uVrms from 1 Hz to 500 Hz at typical. The noise log put 4.9 uVrms on the PMOS mirror T5 and T7 (sg13_lv_pmos 20/8 um near weak inversion) and 4.8 uVrms on the four NMOS loads and mirrors.

Fix: T5 and T7 run in strong inversion at 6/24 um, so their gm is about a third of the pair's, and the NMOS loads and mirrors grew to 80/16 um. A larger T5 and T7 (10/40 um) read 3.9 uVrms but put their pole low enough that the settle follower had 59.6 degrees of phase margin, so 6/24 um was kept (4.4 uVrms at typical, 4.9 at fast). With T7 in strong inversion the PMOS cascode bias had to drop T7 out of triode, otherwise the cascodes T9 and T5c showed up as the largest noise sources. The cascode bias diodes went from 1/10 to 0.5/20 um.
