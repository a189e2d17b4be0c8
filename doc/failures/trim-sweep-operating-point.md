# Trim sweep lost its operating point at single codes

With the extracted core, the trim bench's fresh operating point at each of the 32 codes failed at one code of one mismatch sample at typical (sample 4, code 7): dynamic gmin, true gmin and source stepping all failed, and the run was void. Altering the code lines without a reset, so each point starts near the one before, moved the failure to another sample, and a nodeset on the latch then hung sample 3 in a transient operating point for over 15 minutes.

Fix: the bench counts the code up in one transient of 1.28 ms, 40 us a code, and reads out - vcm at the end of each step. The settle follower has long settled by then. At typical without mismatch the transient gives the DC sweep's figures to within 0.1 uV (best offset 0.3946 mV, LSB 0.8019 mV, mid-code step 0.992 LSB), and all eight samples at typical take 52 s.
