* Operating-point aids for the small-signal benches
* In normal mode xp and xm sit behind 2.5 to 4.5 TOhm, and Newton does not converge on
* them in every mismatch seed (three of five cmrr seeds failed without these). Each
* inductor is a short at DC, so the operating point puts xm at out and xp at vcm, where
* the pseudo-resistors carry no current. At 0.1 mHz each is 6e20 Ohm, over a hundred
* thousand times the pseudo-resistor. A transient can't take them, so transient
* benches start in the settle state instead (settle_until).
lop_xm xdut.xm out 1e24
lop_xp xdut.xp vcm 1e24
