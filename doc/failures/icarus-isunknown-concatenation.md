# The model's state test in Icarus 13

In the first version of `orpec_model` out stayed at vcm through the whole open-loop ramp, although the ramp state itself advanced. The mode was tested with `$isunknown({run, settle, rst_out, code})`, and Icarus 13 returns 1 for `$isunknown` of any concatenation, even when every bit is known. Every update therefore took the controls as unknown and held out. In normal mode the same test made the model leave its state and come back on most updates, and each return started both filters from rest again, so the first ECG run put out R peaks of 5.3 mV where the ideal band pass gives 92 mV.

Fix: each control goes through `$isunknown` on its own, in the model and in the reset test. The ECG run then read a mean error of 0.080 mV, which is the residual offset at the chosen code, and an R peak within 0.1 mV of the ideal (`make ecg`, `doc/runs/ecg.txt`).
