# Via pads on narrow gate stubs

The first latch layout had 16 Metal1 notch errors (M1.b). A 0.31 um via pad sat on a 0.26 um stub a short way from a wider gate contact or gate bar, which left a notch of 0.1 to 0.15 um on each side. The same run found 0.175 um of Metal2 space between the bar that joins the two PMOS drains of a NAND and the via stack of the next cell (M2.b), and a later run found two lone Metal3 pads under the 0.144 um2 area (M3.d).

Fix: stubs and gate lines are as wide as the pads they join (0.46 um on the 0.5 um gates, 0.3 or 0.31 um elsewhere), the via stacks in the logic band have their Metal2 pads laid along y, and the lone Metal3 pads are 0.5 um long.
