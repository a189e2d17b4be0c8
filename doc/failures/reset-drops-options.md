# ngspice's reset drops options set in the control section

The loop and cmrr benches set `option abstol=1e-15 itl1=2000 srcsteps=200` once at the top of their control section, then ran `reset` before each analysis. reset goes back to the netlist's options, so the normal-mode operating points fell back to ngspice's transient operating point at slow, and the loop bench read 108 degrees of phase margin where the converged point gives 89.

Fix: the option line follows every reset.
