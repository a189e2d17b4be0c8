# vcm coupling into xp

The ratio_p row reads Cin over Cf with vcm driven, so any wiring between vcm and xp adds to Cf. The schematic already reads 99.32 at fast, where S_p's and the first input element's junctions on vcm add 1.2 fF to the 180 fF of Cf. The first drawing read 98.96 at fast: beside the fringe of Cf's own top plate, which every Cin unit has as well, vcm coupled 0.75 fF more into xp, 0.25 fF around S_p, 0.21 fF around the first input element, and about 0.3 fF along Cf_p's route from its top plate over the array.

Fix: the route leaves Cf_p through one TopVia2 instead of two, and runs up the far side of the column beside it. That column joins its own top plates on TopMetal1, so the whole stripe width is free for the route. vcm then couples 1.87 fF into xp in all, and ratio_p reads 99.15 at typical, 99.20 at slow and 99.09 at fast. The remaining coupling around S_p and the element's end is in their own wells on vcm, so it can't be routed away.
