# N-well tap too close to the well edge

The divider's n-well tap rail was drawn 0.6 um inside the well that holds XP2 and XP3, as in the thin-oxide wells of the core. The kit's deck reported NW.e1 at both ends of the rail, because a tie under thick oxide needs 0.62 um of well around it.

Fix: the rail starts and ends 1.0 um inside the well.
