# Measuring the rectified current

The rectified current into xm is a few fA, while Cf carries about 13 pA of signal current into the same node at 100 Hz. Averaged over whole periods of a transient, that current left about 2 fA of integration error at fast, as large as the effect. A copy of Cf in the bench, driven in antiphase into xm, cancels it, and the averages then agree to 0.1% from one window to the next.

The first version held the pseudo-resistor's inner nodes on a linear division of out and solved the rectified current against the DC current-voltage curve. It read 8.44 mV at fast where the closed channel settles at 4.78 mV. Under a 0.1 V swing the pseudo-resistor with its gate at the midpoint conducts on average about I0(v/2Vt) = 1.8 times its DC conductance, and its inner nodes do not sit on a linear division.

Fix: the inner nodes are free, the runs last past their settling (about a second at slow), and the slope is taken under the swing, from the same 10 Hz run with out stepped 2 mV higher. The bench reads 5.12 mV at fast, 7% above the closed channel.

## Windows, step and the slow corner

At slow the rectified current is near 1e-19 A while the capacitive currents of the pseudo-resistor's first element into xm are several 1e-16 A, so the average needs a fine step. With 100 points a period, ten half-second windows of one 10 Hz run scattered between -1.4e-19 and -4.9e-19 A, and with 500 points a period between -0.6e-19 and -1.3e-19 A, and one-second windows agreed within 0.03 mV. An average whose window ended on a run's last point also read low, by 65 % at slow and 17 % at typical, in the two probes of the pseudo-resistor alone where it was compared with the window before.

Fix: each run goes on past its last window, the step is 500 points a period at 10 Hz and 250 at 100 Hz, the 10 Hz windows last 15 periods and the 100 Hz windows 40, and the cancelling copy of Cf is driven from fb itself. In the first CI run with ten-period windows the two 10 Hz windows at slow read 0.161 and 0.078 mV, and the bench's own check that they agree failed.

The second CI run of the tapped block stopped the bench at typical and slow after 30 minutes, with 500 points a period at 100 Hz and two recorded runs sharing the machine. The 100 Hz run now takes 250 points a period, the bench is listed first in the configuration, and its time-out is 60 minutes.

## Run time with the tap follower

The third CI run stopped the bench again, after 60 minutes in the 100 Hz half at typical and slow. The deck's abstol of 1e-16 was the cause. Once the follower drove the taps, Newton took about 50 iterations a step and cut the step to 1e-10 s over most of each period, and 1.75 ms of the 100 Hz run took 670 s. With abstol at 1e-15 the same stretch takes under a second.

Fix: abstol is 1e-15. The whole bench then took 2 to 4 minutes a corner, and its averaged currents agreed with the 1e-16 run of the third CI run to 0.01 % at fast and to 3e-20 A at typical and slow, which is 0.015 mV at slow or less. It read 0.071 / 0.309 / 0.324 mV at typical / slow / fast (`signoff sim` of the bench alone, one corner a run).
