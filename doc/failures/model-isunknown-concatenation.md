# The model's state test in Icarus 13

The first ECG run through the real-number model put out R peaks of 5.3 mV where the ideal band pass gives 92 mV, and the output looked like the derivative of the record. The model classes its state as unknown when any control is unknown, and Icarus 13 reads `$isunknown` of a concatenation, such as `{run, settle, rst_out, code}`, as 1 even when every bit is known. On most updates the model therefore left normal mode and came back, and each return started both filters from rest again.

Fix: the model tests each signal with its own `$isunknown`. The same run then read a mean error of 0.080 mV, which is the residual offset at the chosen code, and an R peak within 0.1 mV of the ideal (`make ecg`, `doc/runs/ecg.txt`).
