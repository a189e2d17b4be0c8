* Operating-point aids for the small-signal benches
* In normal mode xp and xm sit behind 2.5 to 4.5 TOhm, and Newton does not converge on
* them in every mismatch seed (three of five cmrr seeds failed without these). Each
* inductor is a short at DC, so the operating point puts xm and the feedback
* pseudo-resistor's inner nodes at out, and xp and the input one's at vcm, where the
* pseudo-resistors carry no current. At 0.1 mHz each is 6e20 Ohm, over a hundred
* thousand times the pseudo-resistor. A transient can't take them, so transient
* benches start in the settle state instead (settle_until).
lop_xm xdut.xm out 1e24
lop_xp xdut.xp vcm 1e24
lop_m1 xdut.xfeedback.pr_m1 xdut.xm 1e24
lop_m2 xdut.xfeedback.pr_m2 xdut.xm 1e24
lop_m3 xdut.xfeedback.pr_m3 xdut.xm 1e24
lop_p1 xdut.xfeedback.pr_p1 vcm 1e24
lop_p2 xdut.xfeedback.pr_p2 vcm 1e24
lop_p3 xdut.xfeedback.pr_p3 vcm 1e24
