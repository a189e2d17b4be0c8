# MIM plate order on xp and xm

The top plate of a cap_cmim (PLUS, the MIM layer under TopMetal1) has far less capacitance to the substrate than the bottom plate on Metal5, so it belongs on xp, xm and fb. The netlist puts MINUS on those nodes. With the plates of every Cin and Cf unit swapped in `circuits/gen_feedback.py`, the startup bench at typical without mismatch no longer reached its normal-mode operating point ("Transient op failed, timestep too small"), and the output 100 ms after the search read 7.5 mV off vcm instead of 0.21 mV. The ac bench at slow still converged and read as before (39.956 dB, f_low 0.159 Hz). The model's 55 mOhm series resistor then sits between each of the 101 units and its teraohm node, as the generator's comment warns.

Fix: the netlist keeps MINUS on xp and xm, and the layout follows it, so the bottom plates are xp and xm and run under the array on Metal4 and Metal5. Each bottom plate then sees about 1.1 fF to the next unit's bottom plate, which gives 0.19 pF between xp and xm across the interleaved columns.
