# Search logic and channel model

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

Note that `strobe` is the AND of a flop and the inverted clock. That flop only changes while clk is high, so the gate does not glitch as long as clk reaches the gate before the flop's new value does. In the routed block of the stock flow (`make flow`) that margin is about 0.43 ns at slow and 0.18 ns at fast, read from the extracted layout. OpenSTA adds no clock-gating check on that cell, so no figure of the flow times it. The strobe is the one output with a combinational path from clk.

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

## Channel model

`orpec_model` is a real-number model of the whole channel for the chip's simulations, written as the channel's equations. It runs in Icarus Verilog 13 (`iverilog -g2012`) with `orpec_trim` driving its controls, and it is the model that the logic bench below runs against.

| port | type | meaning |
|---|---|---|
| vinp, vinn, vcm | input real (V) | electrode inputs and common-mode reference |
| run, settle, rst_out, strobe | input logic | controls from orpec_trim |
| code[4:0] | input logic | trim code |
| out | output real (V) | channel output |
| cmp | output logic | latch decision, 1 when out is above vcm |

The parameters are read at time 0 from the text file named by `+model_params=PATH`, one `name value` pair a line in SI units, with `#` starting a comment. A missing file, a missing, unknown or repeated name, and a line that is not a name and one plain number (`20k` is one) stop the run with `$fatal`.

| name | meaning |
|---|---|
| gain | mid-band gain Cin/Cf in normal mode (V/V) |
| f_low | high-pass corner in normal mode (Hz) |
| f_high | low-pass corner in normal mode (Hz) |
| rate | open-loop slew of out in the search per volt of OTA input offset, Gm/C (1/s) |
| search_shift | offset added while run is low, the extra half-step unit (V) |
| out_low, out_high | output saturation levels (V) |
| latch_offset | the latch decides sign(out - vcm - latch_offset) |
| leakage | out - vcm in normal mode less out - vcm in the settle state at the same code (V) |
| vos_0 to vos_31 | out - vcm in the settle state at each code (V), falling as the code rises |

| state | controls | out |
|---|---|---|
| search, output reset | run 0, rst_out 1 | vcm |
| search | run 0, rst_out 0 | dout/dt = rate * (vos(code) + search_shift), clipped to out_low and out_high |
| settle | run 1, settle 1 | vcm + vos(code) |
| normal | run 1, settle 0 | vcm + vos(code) + leakage + y, clipped, where y is gain * (vinp - vinn) through a first-order high-pass at f_low and low-pass at f_high |
| unknown | any control or code bit x or z | holds its last value |

The search includes reset, where every control is low and out integrates freely. xp and xm are held at vcm during the search, so the inputs do not enter it. Both filters start from rest as normal mode begins (y = 0 with the inputs as they are), because S_p and S_m preset the capacitors. On each rising edge of strobe cmp takes the value of out - vcm - latch_offset > 0 and holds it until the next strobe, and it is 0 from time 0.

In normal mode the pseudo-resistors hold xp and xm, and the currents that leak into those nodes move the output's DC away from its settle-state value. The model adds that move as `leakage` from the first instant of normal mode. The channel gets there only over the time constant of the pseudo-resistor with its capacitor, about 1/(2 pi f_low), and the model gives the settled value at once. The model bench (`benches/model.py`) takes `leakage` as the mean of normal mode less the settle state at the two codes on either side of the one that the channel's search chose. It leaves the chosen code out, because it compares the model with the channel's normal-mode operating point there. At seeds 1 and 2 of each corner it read between -0.14 and 0.01 mV.

The model updates at every input event and every strobe, and on an internal step (100 ns, `+model_step_ns=N` to change it) in between. Every input is taken as constant between its events, and the ramp and both filters are solved exactly over each interval, so the step only sets how often out is refreshed and a step of a few microseconds costs no accuracy on a long record. At the default step, 0.1 s of simulated time takes about 9 s of CPU in `make model-test`.

`tests/model/typical.params` holds round test values for the logic bench and the ECG record (gain 100, f_low 0.0047 Hz, f_high 21.8 kHz, 0.8 mV a code through zero just above code 16, no leakage term) with a plausible rate of 3e5 1/s and a 5 mV latch offset. They are not extracted from transistor runs, and the model bench writes the extracted set of each run to `model.params` in its folder. `make model-test` runs `tests/model/orpec_model_tb.sv` on the round values of `tests/cases/model_known.params` at the default step and at 5 us.

| check | known answer |
|---|---|
| settle at codes 3 and 20 | out - vcm = 13 and -4 mV |
| ramp at code 0, 50 us after rst_out | 0.246 V above vcm (4920 V/s), then clipped at 1.0 V |
| ramp at code 31, 30 us after rst_out | 0.1314 V below vcm, then clipped at 0.1 V |
| latch at code 16 (120 V/s) | cmp 0 at 3 mV above vcm, inside the latch offset, 1 at 7.2 mV, and changing only at a rising edge of strobe |
| normal mode from rest, leakage -2 mV | out stays at vcm - 2 mV with 1 mV held across the inputs, then a 1 mV step gives 98 mV, and a 10 mV step clips at 1.0 V |
| 10 Hz, 1 mV | 100 mV amplitude within 1%, positive at the input's positive peak |
| 20 kHz (f_high), 1 mV | 70.7 mV within 1%, 45 degrees late |

## Logic bench

`make logic-bench` compiles `orpec_trim` with the model on `tests/model/typical.params` and runs the self-checking bench and the reset test. It is the command of the sign-off bench `logic` and prints the two figures, `bench_failures` and `reset_unknown_outputs`. It runs in 2 s, with the model's step at 5 us, which changes no decision because the model solves the ramp exactly at every strobe.

The self-checking bench (`tests/logic/orpec_search_tb.sv`) writes an offset table into the model for each case and runs one search from a reset released a quarter period before edge 1. The first 32 cases put each code k in turn at zero offset, vos(c) = (k - c) * step, with the parameter file's mean step. Then come 1000 random cases from seed 1, with the offset at code 0 uniform over -1.5 to 32.5 steps and each code's own error uniform within a quarter step. A case counts one failure for each of these:

- run does not rise exactly 20 cycles after edge 1 (at edge 21);
- done does not rise one cycle after run;
- the code moves after run rises;
- the final code is neither the code nearest zero offset nor an accepted neighbour of it.

The search cannot always tell the best code from its neighbour. The latch decides after the output has integrated for T = 2.5 cycles (edge 2 to the strobe), so its offset moves every decision by r = latch_offset / (rate * T) at the input, the search's resolution, which is 5 mV / (3e5 1/s * 76.3 us) = 0.218 mV with the test values. The decision point also sits search_shift from each code, not half that code's own step s. A neighbour j of the best code b is therefore accepted when |vos(j)| - |vos(b)| is at most 2r + |s - 2 search_shift|, with s = |vos(j) - vos(b)|. With a uniform 0.8 mV step that band is 0.44 mV, less than the step, so each of the 32 codes must be found exactly. In the run at seed 1, 266 of the 1000 random cases end on an accepted neighbour.

The reset test (`tests/logic/orpec_reset_tb.sv`) leaves rst_n unknown until it is asserted 1 ns after power-up, and asserts it again at the points below. From the first assertion on it samples every output at every change, 1 ps after every clock edge and at both ends of every reset, and counts the outputs that are ever x or z. Each reset is held for two cycles and released a quarter period before a rising edge, except the short pulse.

| reset asserted | bit |
|---|---|
| power-up, with rst_n unknown before | |
| the high phase of the bit's second cycle | 3 |
| on the falling edge that raises the strobe, 1 ns before it and 1 ns after it | 3 |
| on the rising edge that registers the decision, and 1 ns after it | 3 |
| 10 ns pulse inside the strobe | 2 |
| the settle cycle, normal mode | |

`tests/scripts/test_logic_bench.py` runs the bench on copies of `orpec_trim` with a bug in each (bit 0 never kept, run at edge 20 or 22, done a cycle late, done, code or decide left out of the reset, and the planted fault) and checks that each one is counted. It also checks that a garbled parameter file or RTL that does not compile stops the bench with an error and no figure. `tests/scripts/test_logic_model.py` does the same for the parameter file and for broken copies of the model against its known answers.

The planted logic fault, `tests/faults/decision_on_strobe_edge.patch`, registers the latch output on the falling clock edge that raises the strobe. The latch has not decided at that edge, so each bit takes the previous strobe's decision. On a patched copy `make logic-bench` reads 892 failures in the 1032 cases, and the reset test still reads 0.

## Build and tests

From the project root, `make build` writes `build/orpec_trim_cosim.so`, and `make logic-test` runs the tests below, the model's test and the logic bench, which must read 0 on both figures. The tools are listed in `mk/logic.mk`.

| test | what it checks |
|---|---|
| `tests/logic/orpec_trim_tb.sv` (Icarus) | every output is 0 (never x) from power-up and in reset, including a reset asserted in mid-search; for all 32 sign patterns the state table above at every edge, the strobe only on the falling edge inside cycle 4, each bit equal to cmp at its own strobe, and a final code equal to the pattern |
| `tests/logic/cosim_smoke.sp` (ngspice) | the library loads and runs in ngspice 45 with cmp held high: trial code 10000 after edge 1, final code 11111, fifth strobe on the falling edge at cycle 21, settle exactly one cycle, done at edge 22 |

The testbench drives cmp with the pattern bit only from the strobe until shortly after it falls, and with its inverse at every other time. A decision registered on the wrong edge therefore shows up as a wrong bit.
