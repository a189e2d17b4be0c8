* Release of the teraohm nodes for a normal-mode operating point
* With mismatch, Newton does not always find the normal-mode point from scratch. A dc
* sweep of vrelease from 6 to 30 walks a conductance of 10^-vrelease S from xm to out, from
* xp to vcm and from out to vcm down to nothing, each point starting from the one before.
* The pseudo-resistors' inner nodes get the same, to xm and to vcm, and so do the tap
* string's nodes, to vcm, since with the drawn feedback block seeds at fast failed
* without them. The first point is near
* the level that the switches hold in the search, and the last one is the free
* normal-mode point. At 30 each aid leaves 1e-30 S, a thousandth of a femtosiemens, which
* is also what it leaves in a transient.
vrelease release 0 30
baid_xm xdut.xm out i = pwr(10, -v(release)) * (v(xdut.xm) - v(out))
baid_xp xdut.xp vcm i = pwr(10, -v(release)) * (v(xdut.xp) - v(vcm))
baid_out out vcm i = pwr(10, -v(release)) * (v(out) - v(vcm))
baid_m1 xdut.xfeedback.pr_m1 xdut.xm i = pwr(10, -v(release)) * (v(xdut.xfeedback.pr_m1) - v(xdut.xm))
baid_m2 xdut.xfeedback.pr_m2 xdut.xm i = pwr(10, -v(release)) * (v(xdut.xfeedback.pr_m2) - v(xdut.xm))
baid_m3 xdut.xfeedback.pr_m3 xdut.xm i = pwr(10, -v(release)) * (v(xdut.xfeedback.pr_m3) - v(xdut.xm))
baid_p1 xdut.xfeedback.pr_p1 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.pr_p1) - v(vcm))
baid_p2 xdut.xfeedback.pr_p2 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.pr_p2) - v(vcm))
baid_p3 xdut.xfeedback.pr_p3 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.pr_p3) - v(vcm))
baid_tap1 xdut.xfeedback.tap1 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.tap1) - v(vcm))
baid_hold2 xdut.xfeedback.hold2 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.hold2) - v(vcm))
baid_tap3 xdut.xfeedback.tap3 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.tap3) - v(vcm))
baid_hold4 xdut.xfeedback.hold4 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.hold4) - v(vcm))
baid_tap5 xdut.xfeedback.tap5 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.tap5) - v(vcm))
baid_hold6 xdut.xfeedback.hold6 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.hold6) - v(vcm))
baid_tap7 xdut.xfeedback.tap7 vcm i = pwr(10, -v(release)) * (v(xdut.xfeedback.tap7) - v(vcm))
