# A comparison in ngspice's control language wrote a file

`let bit = b4 > half` in the startup deck is read by ngspice as a redirect to a file named half, so the code bits and the operating point at the chosen code were wrong, and stray files appeared in the run folder.

Fix: the comparison is written `gt`.
