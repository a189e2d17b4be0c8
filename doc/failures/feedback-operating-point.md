# Feedback block operating point

The cap_cmim model puts a 55 mOhm resistor in series at its PLUS pin. With PLUS on a teraohm node the operating point was numerically singular, and xp landed 0.9 V off. With the default reltol of 1e-3 the closed-loop point also converged about 1 V below vcm, and with the default gmin of 1e-12 the well divider node wfb was dragged 27 to 335 mV low.

Fix: MINUS goes on xp, xm and their Cf, and the channel runs with reltol=1e-4 and gmin=1e-15.
