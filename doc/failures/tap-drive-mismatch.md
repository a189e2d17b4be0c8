# Shift under a tone with mismatch and the search's residual

With the pseudo-resistor of set conductance the rectify bench reads 0.067, 0.148 and 0.195 mV at fast, typical and slow, without mismatch and with xm and out held at vcm. It misses the 0.5 mV of rectified_shift once either of two things that the channel always has is added: a mismatch draw, or the residual offset that the search leaves on xm and out.

| rectify bench, 10 Hz and 100 Hz, worst | nominal | residual -0.8 mV | residual +0.8 mV | seed 1 | seed 2 |
|---|---|---|---|---|---|
| fast, tap string from the follower of fb to vcm (the netlist) | 0.067 | 0.368 | 0.241 | 0.374 | 0.681 |
| typical, as above | 0.148 | 0.529 | | | |
| slow, as above | 0.195 | 0.637 | | | |
| fast, string's bottom on an ideal buffer of xm | 0.067 | 0.067 | | 0.374 | 0.681 |
| fast, ideal buffers of fb and xm at both ends of the string | 0.016 | | | 0.250 | 0.480 |

The figures are mV, from `signoff sim` of the rectify bench on the schematic feedback block (the residual through `--at residual=...`, seeds 1 and 2 through `--samples 2`), with the buffers put into a copy of the block for the probe rows. The residual is the search's budget of 0.8 mV.

## Cause

An element conducts oddly only while its well sits at its own midpoint and its conductance matches its neighbours'. A static offset between a tap and its element's midpoint changes that element's conductance by exp(e/Ut), so an offset that differs from element to element (the residual on xm with the string's bottom on vcm, or the follower's offset at the top) makes the chain's conductance uneven along its length. Under the swing the chain's inner nodes then leave the taps' fixed 1/8, 3/8, 5/8 and 7/8 points in proportion to the signal, every well is off its midpoint in phase with the swing, and the elements rectify. The residual is removed by the ideal buffer of xm at the string's bottom, as the table shows. The mismatch draws are not: the elements, their shifters and sources, and the rhigh string itself each put such an unevenness into the chain, and the follower's offset adds to it (0.25 and 0.48 mV with ideal buffers against 0.37 and 0.68 mV with the follower).

## Not fixed yet

The channel needs a tap drive whose errors are even along the chain in effect: the string's bottom on a buffer of xm, with the top and bottom offsets near 0.1 mV, and taps that follow the chain's own midpoints rather than a fixed ratio (for example a buffer of each inner node), or elements, shifters and string matched several times better by area. The rectified_shift row still reads the nominal draw with xm and out on vcm, where it is met, and the seeds and the residual stand in `signoff/pending` under `rectify_seeds`.
