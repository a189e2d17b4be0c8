# The drawn feedback block in the channel

With its extracted netlist in the channel benches, the drawn feedback block moved two figures that its own configuration does not read, so the channel benches keep the block's schematic for now.

| figure, fast unless stated, no mismatch | schematic block | drawn block |
|---|---|---|
| out - vcm 1 ms after the search (dc_after_search, limit 1.5 mV) | 0.91 mV | 1.81 mV |
| worst of 1, 10 and 100 ms over five seeds | 0.98 mV | 1.78 mV |
| CMRR at 50 Hz, typical, five seeds (70 dB, a stretch row) | 88.9 dB | 53.8 to 54.0 dB |
| noise, 1 to 500 Hz | 4.37 uVrms | 4.45 uVrms |
| gain at 10 Hz, typical | 39.97 dB | 39.96 dB |
| f_high, typical | 21.6 kHz | 19.5 kHz |

The figures are from `signoff sim` of the startup, cmrr, noise and ac benches with and without the block's layout key. The ac bench at typical lost its operating point with the drawn block until the aids of `benches/op_aids.inc` reached the chains' inner nodes, and the ac row here is from a run with gmin raised to 1e-14 S, so it stands only as an estimate.

## The output after the search

The startup bench at fast was run on copies of the extracted netlist with groups of its wiring capacitors taken out:

| wiring kept | out - vcm 1 ms after the search |
|---|---|
| all of it | 1.81 mV |
| none (devices as drawn) | 0.91 mV |
| capacitors to vdd and vss only | 1.03 mV |
| all but those on xp and xm | 1.81 mV |
| all but those on the chains' inner nodes, taps and holds | 1.82 mV |
| all but the couplings of the servo's nets | 1.82 mV |
| the servo's couplings, with those to the supplies | 1.03 mV |
| all but the couplings of inp and inn | 1.82 mV |
| all but the couplings of fb and tee | 1.66 mV |

So about 0.8 mV comes from couplings between signal nets other than xp, xm, the chains, the servo and the inputs, with fb and tee giving 0.15 mV of it. The switch drive and its logic, the follower and the settle load are left, and the remaining groups were not run apart.

## CMRR

xp carries 293 fF of wiring to vss and xm 251 fF. A common-mode step on inp and inn then divides differently onto the two nodes, about 0.2 % of it reaches the OTA as a differential signal, and at a gain of 100 that is about 54 dB. The bottom-plate buses of xp and xm are drawn on Metal5 and Metal4, under different parts of the array, so they do not see the same capacitance to the substrate. The buses must be drawn alike, on one layer and mirrored, or balanced by a matching load on xm.
