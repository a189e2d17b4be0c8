# Latch kickback onto a floating input

With a strong tail the StrongARM's kickback onto the floating 2 pF OTA output ranged from -0.45 to -2.4 mV over corners and common mode, and a -1 mV input was decided wrong. Separately, with ngspice's default tolerances and a 20 ns step the -1 mV decisions flipped on step error alone.

Fix: the tail is kept weak (about 0.5 uA), which gives a steady -0.4 mV of kickback at every corner and still decides in 20 to 50 ns. The latch bench tightens the transient tolerances before it runs.
