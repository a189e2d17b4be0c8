# Latch-up spacing in the middle of the input quad

The quad was first drawn with its n-well tap ring only around the outside. The two rows are 47 um wide and 25 um tall, so KLayout's LU.a found the middle of each row about 25 um from the nearest tie, against 20 um.

Fix: a tap on tail runs across the channel between the two rows, under the gate crossing, and joins the ring on both sides. Every part of both rows now lies within 16 um of a tie.
