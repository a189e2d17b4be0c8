# Wide-metal spacing between NAND gates

With 0.31 um gate lines, the two gates of each NAND in the latch's logic band stood 0.2 um apart. The kit's deck passed this, but `layout/rules.py` counts a line wider than 0.3 um as wide and asks for 0.22 um beside it (M1.wide), and it flagged both NANDs.

Fix: the gate lines in the logic band and their via pads are 0.30 um wide, which leaves 0.21 um between the two gates of a NAND.
