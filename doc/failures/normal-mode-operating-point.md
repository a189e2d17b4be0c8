# Operating points in normal mode

In normal mode xp and xm sit behind pseudo-resistors of 3 to 2000 TOhm. A sweep of the 32 codes found 6 operating points about 370 mV off, and the logs showed that gmin and source stepping had failed and ngspice had quietly fallen back to a transient operating point.

Fix: the options carry abstol=1e-15, itl1=2000 and srcsteps=200, with which the 32 points converged. The trim bench now sweeps the code in the settle state, where the OTA is a unity follower through switches and no teraohm node sets the point, so out - vcm is the input offset directly. Normal-mode points are still taken where the row asks for one (dc_error), with those options.
