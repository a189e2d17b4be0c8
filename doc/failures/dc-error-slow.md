# DC error at slow

The first way of reading dc_error, an operating point in normal mode, did not converge at slow under mismatch. A 1e4 s transient from the settle state was tried next. At slow it left 2.85 mV between out and vcm for mismatch sample 2 (limit 1.5 mV), with 1.9 mV across the feedback pseudo-resistor between fb and xm.

That 1.9 mV turned out to be the integrator's error, not a current in the devices. At the end of the run every DC current into xm flowed in from fb (S_m's junction about 1.6 aA, the pseudo-resistor about 0.3 aA), nothing at DC took it out (the pair's gates draw no current), and 0 V sense sources showed about 5 aA of charge bookkeeping flowing into gates that draw none. The result moved with the integration method (1.26 mV with trap, 2.86 mV with gear) and with the sense sources (3.15 mV). At slow the pseudo-resistor is about 2000 TOhm, so the aA that reltol = 1e-4 allows through Cf are millivolts at the output.

Fix: at DC nothing flows through S_p or S_m in normal mode, because the pair's gates draw no current and the switches' junctions sit at zero bias with their bodies on the far terminal. The DC point is therefore the same with S_p and S_m closed, which is the settle state, and there Newton converges at every corner. The startup bench takes dc_error from an operating point in the settle state at the chosen code.
