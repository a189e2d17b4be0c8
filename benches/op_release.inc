* Release of the teraohm nodes for a normal-mode operating point
* With mismatch, Newton does not always find the normal-mode point from scratch. A dc
* sweep of vrelease from 6 to 30 walks a conductance of 10^-vrelease S from xm to out, from
* xp to vcm and from out to vcm down to nothing, each point starting from the one before.
* The first point is near the level that the switches hold in the search, and the last one
* is the free normal-mode point. At 30 the three leave 1e-30 S, a thousandth of a
* femtosiemens, which is also what they leave in a transient.
vrelease release 0 30
baid_xm xdut.xm out i = pwr(10, -v(release)) * (v(xdut.xm) - v(out))
baid_xp xdut.xp vcm i = pwr(10, -v(release)) * (v(xdut.xp) - v(vcm))
baid_out out vcm i = pwr(10, -v(release)) * (v(out) - v(vcm))
