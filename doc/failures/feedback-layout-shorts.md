# Shorts found in the first extraction

The first comparison of the extracted netlist with the schematic found three shorts, each from two lines on one layer that crossed.

- vss and vdd: the dummy ring's vss drop on TopMetal1 ran through the TopMetal1 pad of S_p's well stack on vdd. Every PMOS source came out on vss. The drop now runs at x = 76 um, away from the switches and from xp.
- close_in and vcm: S_p's gate line on Metal2 crossed the Metal2 that took S_p's body out to vcm. The body now leaves on Metal3.
- tail and the follower's output: the output's Metal4 from the string's last bar crossed the Metal4 that joins the pair's well to the tail track. The output now reaches the string on Metal3, on its own track.

A name in Magic's netlist that is a port on the wrong devices (PMOS sources on vss, a NAND output on vcm) points at such a crossing.
