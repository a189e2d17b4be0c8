# Well junctions and the sign-off tool

The pseudo-resistor wells first carried the kit's ddnwpsub diode, the n-well to substrate junction of diodes.lib. The sign-off tool refused the netlist, because ddnwpsub is not among the devices it accepts.

Fix: each well takes an isolbox with its p-well tied to its n-well, which leaves exactly the box's own ddnwpsub junction.
