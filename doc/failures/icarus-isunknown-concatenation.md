# The model froze its output after time 0

In the first version of `orpec_model` out stayed at vcm through the whole open-loop ramp, although the ramp state itself advanced. The mode was tested with `$isunknown({run, settle, rst_out, code})`, and Icarus 13 returns 1 for `$isunknown` of any concatenation, so every update took the controls as unknown and held out.

Fix: each control goes through `$isunknown` on its own, in the model and in the reset test.
