# Drain-to-latch coupling in the drawn latch

The first drawing of the latch crossed the two drain nets on a pair of Metal2 tracks just above the PMOS pair, with drain_m on the lower track, and ran the latch_p link closer to the PMOS row than the latch_m link. The wiring capacitance of the two drain nodes matched within 1.2%, but drain_m coupled 0.29 fF into latch_p against 0.21 fF from drain_p into latch_m. With the input driven through 1 kOhm, the extracted latch switched at +0.325 mV at typical, where the schematic switches at -0.125 mV. We averaged each p and m pair of extracted capacitors in turn, and the drain-to-latch terms alone moved the threshold by 0.5 mV.

Fix: each pair of crossing tracks now runs between two Metal2 supply shields at equal spacing (vdd around the drain crossing, vdd and vss around the latch links). The tail track and the pads of the input crossing were made symmetric as well, and the strobe_b riser beside the resets got a mirror stub. The cross terms now read 0.151 and 0.146 fF. With the input floating on its 2 pF, the threshold reads -0.325 mV at all three corners, against -0.375 to -0.425 mV for the schematic.

Note that Magic books only one of the two diffusion regions of a dummy whose drain and source are one net, and it picks them differently on the two sides, so drain_p carries 0.15 um2 more junction than drain_m in the extracted netlist. Making the two equal moved the threshold by less than the 50 uV step of the sweep.
