# Operating points in the settle state at slow

The first fault run of the DAC fault (one unit of bit 3 on bit 4) voided its own row: 3 of the 24 trim runs at slow stopped with "Transient op failed, timestep too small", so no item of trim_reach could go from pass to fail. The trim bench took its operating point in the settle state, where the follower's loop, the settle load and the tap follower all have to converge at once. On the clean netlist it had converged at slow only through ngspice's transient fallback. The model bench's settle-state sweep met the same failure in one of three samples at slow.

Fix: both benches start in the search's reset state, in which S_rst, S_p, S_m and S_fb_vcm hold every teraohm node and out at vcm and whose operating point converges, and enter the settle state 5 us into the transient. Each offset is still read 39.5 us into its code. The clean trim sweep at slow then read the same eight figures as before (0.0101 to 0.2267 mV), and with the DAC fault every run converged, with 2 of 8 seeds above 1.0 mV at typical and 6 of 8 at fast (`signoff sim ... trim`, one corner a run).
