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

## Buffers of the chain's inner nodes

The first fix tried was a unity buffer on each inner node of the feedback chain and on xm, with each element's tap at the midpoint of the two buffered ends, so that every well would follow its own element's midpoint whatever the conductances. The buffers had thick-oxide PMOS inputs, since a thin-oxide gate draws picoamperes from a teraohm node. Alone, the five buffers found their operating point at every corner. With the chain they did not: at fast and typical dynamic gmin stepping, true gmin stepping and source stepping all failed, the transient operating point stopped with the inner nodes at 0.7 to 1.0 V and the taps 80 to 170 mV above their buffers, and a release of 1 uS from each inner node to xm down to nothing did not help. With the same buffers fed from xm instead of the inner nodes Newton converged at once, so the loop from each inner node through its buffer to the wells and gates of its two elements is what Newton could not solve. The buffers were dropped. They would also have cost about 1.6 uA.

## Fix

Each inner node of both chains sits on 0.5 pF to a fixed point: on the feedback chain to the tap string's 2/8, 4/8 and 6/8 points (the string's nodes between the taps), on the input chain to vcm. An inner node's own capacitance is bootstrapped by its wells and gates, so above f = 1 / (2 pi R C), about 0.5 Hz at fast with R = 0.63 TOhm an element, the capacitors set the division of the swing along the chain and not the elements' conductances. Capacitors match to a fraction of a percent, so the wells stay on their midpoints in phase with the swing. MINUS goes on the inner node: with PLUS there, the model's series resistor beside a teraohm node left the operating point singular, and the rectify bench read a static 148 fA into xm.

| rectify bench, worst of 10 Hz and 100 Hz (mV) | nominal | residual -0.8 mV | seeds 1 and 2 | seeds 1 and 2, residual -0.8 mV |
|---|---|---|---|---|
| fast, 0.5 pF holds | 0.043 | 0.043 | 0.043 | |
| fast, 0.2 pF holds | | | | 0.045 |
| slow, 0.5 pF holds | | 0.021 | | |

The holds also speed the recovery, because they keep each element at its share of a large step: at slow without mismatch 6.8 s with 0.5 pF and 7.6 s with 0.2 pF. f_low at slow (0.161 Hz) and the pseudo-resistor's resistance at fast (2.53 TOhm) did not move. The figures are from `signoff sim` of the rectify, recovery, ac and feedback_pr benches on the schematic feedback block, one corner a run.

## What the holds cost

The holds raise the input noise. Above their corner the inner nodes are held, so xm sees the noise current of the first element alone, four times the whole chain's in power. The noise bench at fast on the schematic, without mismatch, read:

| holds | input noise, 1 to 500 Hz |
|---|---|
| none | 4.01 uVrms |
| 0.1 pF to the string | 4.21 uVrms |
| 0.2 pF to the string | 4.29 uVrms |
| 0.5 pF to the string | 4.37 uVrms |
| 0.5 pF to vcm | 4.37 uVrms |

The string and its follower add nothing, since holds on vcm read the same. Smaller holds buy back less than 0.2 uVrms and move the corner up towards the 10 Hz tone, so the 0.5 pF holds stay. The noise row (5 uVrms) is met, and the architecture's budget of 4.0 uVrms at every corner is not.

## Operating point of the drawn block

With the drawn feedback block in the channel, Newton lost the normal-mode operating point in the ac bench at typical and in two of five startup seeds at fast ("singular matrix" at a string point beside a hold, then "timestep too small"). The schematic block converged in all of them. The chains' inner nodes are now nets of the block (pr_m1 to pr_m3 and pr_p1 to pr_p3), labelled in the layout, and the small-signal benches' inductor aids hold them with xm and vcm as they hold xm and xp. Released conductances on the inner nodes and on the tap string's nodes in the startup bench let all five seeds at fast converge with the drawn block, but the string's aids stopped the search's transient at fast seed 1 on the schematic block ("timestep too small" at S_m's isolbox), which converged without them. The channel benches keep the schematic block (`doc/failures/feedback-layout-channel.md`), so the startup bench keeps its release of xm, xp and out alone.
