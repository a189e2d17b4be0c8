# Search logic

`orpec_trim` trims the OTA offset at every power-up. After reset release it runs a 5-bit successive-approximation search on the comparator output, MSB first, and then hands the channel over to normal mode through one settle cycle. Every output is low in reset, and low is the trim state of every switch, so the operating point that ngspice takes at t = 0 already has xp and xm held at vcm.

## Ports

| port | direction | meaning |
|---|---|---|
| clk | in | 32.768 kHz clock |
| rst_n | in | asynchronous reset, active low |
| cmp | in | comparator decision, 1 when the OTA output is above vcm |
| run | out | loop closed (settle and normal mode) |
| settle | out | unity-follower cycle after the search |
| rst_out | out | OTA output held at vcm (first cycle of each bit) |
| strobe | out | latch strobe |
| code[4:0] | out | trim code to the DAC (c4 to c0) |
| done | out | normal mode |

## Sequence

Each bit takes four clock cycles. In the first one the trial bit is set and the OTA output is held at vcm while the DAC settles, and in the other three the OTA integrates open loop. The strobe rises on the falling clock edge inside the fourth cycle and falls on the next rising edge, which registers cmp and starts the next bit. We keep a trial bit when cmp is 1 and clear it when cmp is 0, because a larger code moves the OTA output down.

Rising edges are counted from reset release, so edge 1 is the first rising edge with rst_n high.

| rising edge | code | rst_out | run | settle | done |
|---|---|---|---|---|---|
| reset | 00000 | 0 | 0 | 0 | 0 |
| 1 | 10000 | 1 | 0 | 0 | 0 |
| 2 to 4 | 10000 | 0 | 0 | 0 | 0 |
| 5 | bit 4 decided, bit 3 set | 1 | 0 | 0 | 0 |
| 9, 13, 17 | next bit decided, next trial set | 1 | 0 | 0 | 0 |
| 21 | final | 0 | 1 | 1 | 0 |
| 22 and later | final | 0 | 1 | 0 | 1 |

The strobe is high in the low half of the cycles that start at edges 4, 8, 12, 16 and 20. The code is therefore final 20 cycles after edge 1, and nothing changes after edge 22 until the next reset. For example, with cmp at the five strobes equal to 1, 0, 1, 0, 1 the code steps through 10000, 11000, 10100, 10110 and 10101, and ends at 10101.

Note that `strobe` is the AND of a flop and the inverted clock. That flop only changes while clk is high, so the gate cannot glitch, but the strobe is the one output with a combinational path from clk.

## Co-simulation

ngspice runs the logic inside a d_cosim instance, compiled by Verilator through ngspice's `vlnggen` script. Because vlnggen reorders the ports of the top module, the cosimulated top `orpec_trim_cosim` has exactly one input vector and one output vector. d_cosim maps the first node inside each bracket to the MSB of its vector.

| vector bit | signal |
|---|---|
| in[2] | cmp |
| in[1] | rst_n |
| in[0] | clk |
| out[9] | done |
| out[8:4] | code[4:0] |
| out[3] | strobe |
| out[2] | rst_out |
| out[1] | settle |
| out[0] | run |

An instance in a deck looks like this, with adc_bridge in front and dac_bridge behind:

```
atrim [d_cmp d_rst_n d_clk] [d_done d_c4 d_c3 d_c2 d_c1 d_c0 d_strobe d_rst_out d_settle d_run] trim
.model trim d_cosim simulation="build/orpec_trim_cosim.so"
```

The library path is relative to the directory ngspice runs in. d_cosim starts every output at zero, which matches reset. Verilator is two-state and ignores an unknown input, so a bridge input between in_low and in_high leaves the old value in place.

## Build and tests

From the project root, `make build` writes `build/orpec_trim_cosim.so` and `make logic-test` runs both tests. The tools are listed in `mk/logic.mk`.

| test | what it checks |
|---|---|
| `tests/logic/orpec_trim_tb.sv` (Icarus) | every output is 0 (never x) from power-up and in reset, including a reset asserted in mid-search; for all 32 sign patterns the state table above at every edge, the strobe only on the falling edge inside cycle 4, each bit equal to cmp at its own strobe, and a final code equal to the pattern |
| `tests/logic/cosim_smoke.sp` (ngspice) | the library loads and runs in ngspice 45 with cmp held high: trial code 10000 after edge 1, final code 11111, fifth strobe on the falling edge at cycle 21, settle exactly one cycle, done at edge 22 |

The testbench drives cmp with the pattern bit only from the strobe until shortly after it falls, and with its inverse at every other time. A decision registered on the wrong edge therefore shows up as a wrong bit.
