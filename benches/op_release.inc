* Release of the teraohm nodes for a normal-mode operating point
* With mismatch, Newton does not always find the normal-mode point from scratch. A dc
* sweep of vrelease from 9 to 30 walks a conductance of 10^-vrelease S from xm to out and
* from xp to vcm down to nothing, each point starting from the one before, so the last
* point is the free normal-mode point. At 30 the two leave 1e-30 S, a thousandth of a
* femtosiemens, which is also what they leave in a transient.
vrelease release 0 30
baid_xm xdut.xm out i = pwr(10, -v(release)) * (v(xdut.xm) - v(out))
baid_xp xdut.xp vcm i = pwr(10, -v(release)) * (v(xdut.xp) - v(vcm))
