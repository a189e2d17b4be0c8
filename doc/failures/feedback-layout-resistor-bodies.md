# Resistor bodies without a DC path

Magic gives the body of each rhigh bar a node of its own and hangs the bar's capacitance on it. In the drawing script's netlist those nodes touched only capacitors, so the ratio bench's operating point had a singular matrix and fell back on a transient.

Fix: the drawing script ties each node that only capacitors touch to vss through 1e15 Ohm, much as signoff does for its own extractions. The operating point now converges by gmin stepping.
