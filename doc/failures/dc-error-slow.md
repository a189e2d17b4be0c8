# DC error at slow

At slow, mismatch sample 2 left 2.85 mV between out and vcm after trim, against a 1.5 mV limit. The chosen code left 0.69 mV between xm and xp, xp sat 0.22 mV above vcm, and 1.9 mV stood across the feedback pseudo-resistor between fb and xm. The last figure did not move when gmin went from 1e-17 to 1e-19 S or when the run went from 1e4 to 1e5 s, so it comes from the device models and not from the solver. At slow, 0 C, the pseudo-resistor is about 2000 TOhm, so under 1 fA of net current into xm is enough.

The first way of reading this row, a normal-mode operating point, did not converge at slow under mismatch, and the DC point is now reached by a 1e4 s transient from the settle state. With gmin at 1e-15 S the well divider node of the feedback pseudo-resistor sat a millivolt off its midpoint at slow, so that transient runs at 1e-17 S.

Not fixed yet. The pseudo-resistor spreads from 3.4 TOhm at fast to about 2000 TOhm at slow. A gate bias that tracks the element over process and temperature would cut that spread, and with it the error at slow, without losing the f_low margin at fast.
