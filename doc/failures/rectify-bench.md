# Measuring the rectified current

The rectified current into xm is a few fA, while Cf carries about 13 pA of signal current into the same node at 100 Hz. Averaged over whole periods of a transient, that current left about 2 fA of integration error at fast, as large as the effect. A copy of Cf in the bench, driven in antiphase into xm, cancels it, and the averages then agree to 0.1% from one window to the next.

The first version held the pseudo-resistor's inner nodes on a linear division of out and solved the rectified current against the DC current-voltage curve. It read 8.44 mV at fast where the closed channel settles at 4.78 mV. Under a 0.1 V swing the pseudo-resistor with its gate at the midpoint conducts on average about I0(v/2Vt) = 1.8 times its DC conductance, and its inner nodes do not sit on a linear division.

Fix: the inner nodes are free, the runs last past their settling (about a second at slow), and the slope is taken under the swing, from the same 10 Hz run with out stepped 2 mV higher. The bench reads 5.12 mV at fast, 7% above the closed channel.
