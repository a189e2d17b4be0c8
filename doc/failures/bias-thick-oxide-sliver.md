# Thick-oxide slivers at XP3

XP3 is a 0.3 um thick-oxide PMOS, so the thick-oxide marker around it is 0.84 um tall and Magic widens it to the 0.86 um minimum, 5 nm on each side. At the height where XP3 was first placed that widening rounded differently in XP3's own cell and in the block, and `gds write` reported three CIF errors on THKOX ("parent and child disagree on CIF"). The kit's deck passed the GDS, but a slip of this kind hides real errors in the log.

Fix: XP3 is placed 10 nm lower. Its gate contact still overlaps the pr1 bar, and the log is clean.
