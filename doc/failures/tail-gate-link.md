# Tail copies' gates left open

The first extraction put the gates of all six tail copies on a net of their own, apart from ib_tail. The Metal2 link from their gate bar down to the ib_tail bus sat over the first finger, left of where the bus begins (the first drain strip), so it ended in the air.

Fix: the link comes down over the second finger, which lies over the bus.
