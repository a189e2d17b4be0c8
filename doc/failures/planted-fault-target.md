# Planted fault aimed at a row whose runs crash

The cascode fault (T10's gate on the load diode) was first aimed at the gain row and then at trim_reach. With the fault in place the normal-mode operating point at slow, and one mismatch sample of the trim sweep at fast, did not converge. A run with no value is an error, not a catch, so the fault was reported as not caught although the gain fell to 38.2 dB at typical.

Fix: the fault is aimed at function_typical, one startup run at typical, where the search runs to code 11111 and the channel's gain reads 38.3 dB against a 39.0 dB minimum.

Once the core had its layout key, the channel's benches simulated the extracted core and the patch to `circuits/ota.spice` changed nothing that ran, so the sign-off reported the fault as not caught. The planted circuit fault now goes into the feedback block, which stays schematic: its generator types out 50 input capacitor units a side instead of 100, and function_typical reads the gain 6 dB low.
