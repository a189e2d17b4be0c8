# Supply labels on floating stubs

The vss and vdd labels of the bias block were first placed on short Metal1 stubs beside the substrate and n-well tap rails. Each stub stopped 0.05 um short of the rail's contact row, so both labels sat on nets of their own. The kit's deck flagged the two gaps as M1.b. Magic's extraction gave one of the stubs an infinite resistance, and the netlist writer then ran for 20 minutes on a block of 32 devices without finishing, after which the run was stopped.

Fix: both stubs run 0.5 um into their rails. Extraction of the block now takes about a second.
