# orpecgamp

orpecgamp is a single-lead ECG input channel for a wearable patch chip on IHP SG13G2. A capacitive-feedback amplifier with a gain of 100 (40 dB) is built around Krummenacher's single-stage cascode OTA, as Vittoz analyses it in "The Design of High-Performance Analog Circuits on Digital CMOS Chips", section III.B. At every power-up a 5-bit successive-approximation search trims the OTA offset through a steered current DAC. The OTA itself, open loop, is the preamplifier of a StrongARM latch, and the switches on the teraohm input nodes hold xp and xm at vcm through the search and then preset them, so the channel leaves the search already at its DC point.

```
 inp --[Cin]--+----------- xp ----------------+ +
              +--[Cf]--------- vcm            |
              +--[PR, 4 elements]-- vcm      +-+-------------+
              +--S_p--------------- vcm      | core: OTA+DAC |-- out --+-- 2 pF next stage
                                             |               |         +-- S_rst -- vcm
 inn --[Cin]--+----------- xm ---------------+ -             |         +-- settle load (settle only)
              +--[Cf]------+                 +-+------+------+         +-- latch(out, vcm) -> cmp
              +--[PR]------+ fb -- S_fb_out -- out             bias <- iref
              +--S_m-tee-S_tee-+ -- S_fb_vcm -- vcm            code[4:0], controls <- orpec_trim
                    +-- vcm (normal mode)
              fb -- follower -- rhigh string -- vcm: taps at 1/8, 3/8, 5/8, 7/8 for the
                                                  feedback PR's wells, holds at 2/8, 4/8, 6/8
                                                  for its inner nodes (0.5 pF each)
              ib_pr (pA) -- replica servo -- every PR element's gate a shifter's drop
                                             above its well
```

Each pseudo-resistor is four thick-oxide NMOS elements in series, each in its own isolated p-well. On the feedback side the wells sit on taps at their elements' midpoints: a unity follower of fb drives an rhigh string to vcm, and the string gives the taps, so each element's junctions swing an eighth of the output, and an element whose well sits on its midpoint conducts oddly in the swing. On the xp side the wells sit on vcm. Every element's gate sits one shifter's drop above its well, and the shifter carries a copy of the current of a replica servo. The replica, 64 fingers of the element, sinks a few pA that the bias block divides down from iref, so each element conducts a 64th of that current over Ut, whatever the process. The feedback pseudo-resistor reads 2.5, 3.2 and 4.5 TOhm at fast, typical and slow, where it used to spread from 3.5 TOhm to 2.3 POhm with its conduction left to subthreshold leakage. Each inner node of a chain sits on 0.5 pF to the point of the string at its own fraction of the swing (to vcm on the xp side), so above about 0.5 Hz capacitors, which match, divide the swing along the chain, and the elements' mismatch no longer moves the wells off their midpoints in phase with the signal. S_m is the inner half of a T whose middle node sits at vcm in normal mode, so S_m holds no voltage while out swings.

## Results

Every channel bench below runs with the drawn core, bias and latch extracted by Magic (capacitance only) and the feedback block's schematic, whose extraction moves two figures (see Open items). The figures come from the clean-clone CI run of commit cee4529 (`.ci/run` with an empty HOME, `signoff run signoff/orpecgamp.toml`). Logs land in `build/signoff/orpecgamp/spec/`, and mismatch rows use the kit's mismatch models with fixed seeds. Where a row has seeds, the figure is the worst of them at that corner.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| gain at 10 Hz (`ac`) | 39.0 to 40.5 dB | 39.97 | 39.97 | 39.94 | met |
| f_low (`ac`) | at most 1 Hz | 0.26 | 0.16 | 0.35 | met |
| f_low floor (`ac`, own row) | at least 0.1 Hz | 0.26 | 0.16 | 0.35 | met |
| f_high (`ac`) | at least 1 kHz | 21.8 kHz | 22.8 kHz | 19.4 kHz | met |
| input noise, 1 Hz to 500 Hz (`noise`) | at most 5 uVrms | 3.86 | 3.58 | 4.34 | met |
| DC error after trim, normal mode (`startup`, 5 seeds) | at most 1.5 mV | 0.40 | 0.55 | 0.47 | met |
| search residual, settle state (`startup`, nominal and 5 seeds) | printed | 0.39 | 0.37 | 0.46 | |
| out - vcm 1, 10 and 100 ms after the search (`startup`, 5 seeds, own rows, worst of the three) | at most 1.5 mV | 0.61 | 0.50 | 0.98 | met without noise, fails with the noise that S_p and S_m hold |
| trim reach (`trim`, 8 seeds) | at most 1.0 mV | 0.36 | 0.36 | 0.40 | met |
| THD at 2 mV pp, 10 Hz (`thd`) | at most 1 % | 0.11 | 0.065 | 0.29 | met |
| supply current (`supply`) | at most 12 uA | 8.16 | | | met |
| CMRR at 50 Hz (`cmrr`, 5 seeds, stretch) | at least 70 dB | 88.9 | | | met |
| gain after own trim (`startup`) | 39.0 to 40.5 dB | 39.96 | 39.97 | 39.91 | met |
| trim cycles (`startup`) | exactly 20 | 20 | 20 | 20 | met |
| offset before trim (`startup`, 5 seeds, stretch) | reported | 0.70 mV | 0.67 mV | 0.77 mV | |
| phase margin, normal mode (`loop`) | at least 60 deg | 85.6 | 85.6 | 85.8 | met |
| phase margin, settle follower (`loop`) | at least 60 deg | 71.4 | 65.6 | 72.7 | met |
| recovery from a 20 mV electrode step (`recovery`, 3 seeds, own row) | at most 10 s | 4.9 | 8.6 | 3.5 | met |
| model against transistors, normal mode (`model`, 3 seeds) | at most 0.5 mV | 0.089 | 0.110 | 0.071 | met |
| latch decisions at +-1 mV (`latch_decide`) | no error | 0 | 0 | 0 | met |
| feedback pseudo-resistor (`feedback_pr`) | 1.9 to 4.2 TOhm at fast, at most 7 | 3.14 TOhm | 4.49 TOhm | 2.50 TOhm | |
| pseudo-resistor over off-switch conductance (`feedback_pr`) | at least 10 | 69.7 | 94.9 | 21.8 | met |
| leakage error at the output, untrimmed (`feedback_pr`, 8 seeds) | at most 0.2 mV at fast | | | 0.018 | met |
| DC shift under a 2 mV pp tone (`rectify`, 2 seeds, xm and out at -0.8 and +0.8 mV of residual) | at most 0.5 mV | 0.039 | 0.040 | 0.023 | met |

The whole CI run took 3042 s (51 minutes) on this machine with nothing else running, over the 30 minutes it aims at: 2303 s for the channel's rows, 599 s for its three planted faults, and the rest for the drawn blocks' configurations, the logic's tests and the build. Every configuration ended in SIGNOFF PASS except `signoff/feedback.toml`, which ends in SIGNOFF OPEN on its 'tool:' row. "Met" rows on the schematic feedback block are what the sign-off judges; the block's own rows on its drawing are in The drawn blocks below. `circuits/channel.spice` keeps estimated wire loads for the routes between the blocks (xp and xm from the feedback block to the input pair, out and vcm).

The closed channel under a continuous 2 mV peak-to-peak 100 Hz tone, code 16, without mismatch, at a 12.5 us step (`make rectify-long`, `doc/runs/rectify_long.txt`), moved by 0.12 mV at fast after 3.5 s and 0.14 mV at slow after 5 s against the same run without the tone. That run is of commit 39a9208 with T17 at 1/20 um, the feedback block, bias and latch as schematics and the core extracted, before the isolboxes took their drawn sizes. Its windows at slow still swing by about 0.2 mV between 3.6 and 5 s, so it has settled to about that.

With every block extracted, the drawn feedback block included, the working tree's runs read (`signoff sim` of each bench, the same seeds):

| figure | typical | slow | fast |
|---|---|---|---|
| gain at 10 Hz | 39.96 | 39.97 | 39.93 |
| f_low | 0.25 Hz | 0.16 Hz | 0.35 Hz |
| f_high | 19.5 kHz | 20.5 kHz | 17.3 kHz |
| input noise | 3.96 uVrms | 3.67 uVrms | 4.45 uVrms |
| DC error in normal mode, converged seeds | 0.44 mV | 0.41 mV | 0.39 mV |
| out - vcm after the search, worst of 5 seeds | 0.82 mV | 0.49 mV | 1.78 mV, over the 1.5 mV |
| THD | 0.11 % | 0.063 % | 0.30 % |
| supply current | 8.16 uA | | |
| CMRR, 5 seeds | 53.8 dB, under the 70 dB | | |
| phase margin, normal mode and settle follower | 86.0 and 71.7 deg | 86.0 and 65.4 deg | 86.3 and 72.9 deg |

Two of five startup seeds at typical and one at fast lost the normal-mode operating point in that run, trim, recovery, the rectify bench and the model were not run with the drawn block, and `doc/failures/feedback-layout-channel.md` has the bisection of the shift after the search.

The DC error is read where the chip uses the channel: at the operating point of normal mode with the code that the search chose. Newton does not always find that point from scratch under mismatch (slow seed 2 failed), so the startup bench releases it (`benches/op_release.inc`). A dc sweep walks a conductance from xm to out, from xp to vcm and from out to vcm from 1 uS down to 1e-30 S, each point starting from the one before, and the last point is read. `tests/scripts/test_op_release.py` checks on teraohm nodes with known currents that the last point is the free one to 1 uV. At ngspice's default tolerances the point moves by up to 0.17 mV with the path Newton takes (0.15 against 0.31 mV at slow seed 2, 0.53 against 0.63 mV at fast seed 3, with a nodeset and with the release), which is small against the 1.5 mV limit. A tighter abstol made the first point of the release fail at every corner. The search's residual, read in the settle state where out - vcm is the OTA's offset at that code, is printed beside it. The search centres that residual. One extra DAC unit goes to the left load while run is low, which moves every decision by half a step, so the residual is at most half a step plus mismatch. The code chosen without mismatch is 10000 at typical and 01111 at slow and fast, and the trim step is 0.80 mV at the input at typical.

The small-signal benches (ac, noise, cmrr, loop) take their operating point with 1e24 H inductors (`benches/op_aids.inc`) from xm and the feedback pseudo-resistor's inner nodes to out, and from xp and the input one's inner nodes to vcm, which puts them there at DC, where the pseudo-resistors carry no current. Without them three of the five cmrr seeds did not converge, and with the drawn feedback block the ac bench at typical did not either until the inner nodes had theirs. The transient benches (thd, supply, recovery) start in the settle state and enter normal mode after 20 to 50 us, as the channel does after its search.

Right after the search the switches' charge holds out away from vcm, and it relaxes with the pseudo-resistors' time constants, which is why it has rows of its own. At fast it reads 0.91, 0.92 and 1.09 mV 1, 10 and 100 ms into normal mode without mismatch and up to 0.98 mV over the seeds, against 0.46 mV in the settle state. Those rows come from noiseless transients. As S_p and S_m open, xp and xm also keep the noise that they held (the kT/C of each node, and on xm the OTA's own noise). It reaches out through the gain as a random offset that fails the 1.5 mV at one sigma and relaxes with the same time constants. The DC error row, read by operating point, does not include it.

A 20 mV differential step on the electrodes drives out to the rail. It returns with R Cf of the feedback pseudo-resistor, and the step left on xp decays with R_in (Cin + Cf), tens of seconds, so a mismatch between the input and feedback pseudo-resistors leaves a slow tail of (1 - R_f/R_in) times it. The two chains read 3.12 and 3.14 TOhm at typical and 2.45 and 2.50 TOhm at fast without mismatch, 2.3 % apart there against the 2 % of the architecture's budget. The worst seed returns within 1.5 mV in 8.6 s at slow, against 9.7 s before the inner-node holds and the wider T17.

The rectify bench (design review R12, R17, R22, R30 and R32) drives out on the feedback block alone, holds xp and xm, and solves the rectified current against the pseudo-resistor's conductance under the swing. Its row runs two mismatch seeds at every corner with xm and out held at -0.8 and +0.8 mV, the search's residual budget of both signs. Before the inner nodes had their holds, it read up to 0.68 mV there (`doc/failures/tap-drive-mismatch.md`).

The crossings of the ranges (`make crossings`, `doc/runs/crossings.txt`) were last run before the inner-node holds, the wider T17 and the drawn bias and latch, and were not run again. There every row was met, with the worst figures 18.1 kHz of f_high, 4.10 uVrms of noise and 0.32 % THD at ss and 70 C, f_low from 0.15 Hz at ss and 70 C to 0.33 Hz at ff, 1.08 V and 70 C, 8.39 uA with ff and the worst passives, and 61.2 degrees for the settle follower at ss with the best passives. The holds added about 0.36 uVrms of noise at fast, so the crossing at ss and 70 C would read near 4.5 uVrms, an estimate that was not run.

## Model, search logic and flow

`orpec_model` (`rtl/orpec_model.sv`) is the channel's real-number model for the chip's simulations, and `rtl/README.md` gives its ports, parameters and behaviour. The model bench (`benches/model.py`, row `model_agreement`) runs, in one ngspice session on one netlist, the channel's own search with the logic in d_cosim, normal-mode operating points at the chosen code and the two codes on either side, an ac analysis at the chosen code, a settle-state sweep of the 32 codes with a latch strobe at each code, and open-loop ramps near the code where the offset changes sign, so the search and the parameters see one mismatch draw. It extracts the offset table, gain, f_low and f_high, the normal-mode leakage term (the mean of normal mode less the settle state at the four neighbouring codes, leaving out the code where the two are compared), the ramp's rate, the search shift, the latch offset and the saturation levels. It then runs the model's own search in Icarus and compares the model's normal-mode output after that search with the channel's normal-mode operating point at its own code. In the CI run above the two agreed within 0.089, 0.110 and 0.071 mV at typical, slow and fast (three seeds each), and both searches ended on one code in every run. The normal-mode operating points there differ by 30 to 50 uV between starting points, about Newton's tolerance, and that scatter makes up most of the figure.

The logic bench (`logic`, `make logic-bench`) runs `orpec_trim` around the model in Icarus: each of the 32 codes placed at zero offset, then 1000 cases of seeded random offset and DAC non-linearity. Each case must end on the code nearest zero offset, or on a neighbour that lies within twice the latch's resolution plus the step's departure from two search shifts, and `run` must rise exactly 20 cycles after the first edge. It read 0 failures in 1032 cases in 2 s. The reset test asserts rst_n at power-up and at 9 points during and after the search, including around a strobe, and counts every output that is ever unknown after the first reset. It read 0. `tests/scripts/test_logic_bench.py` runs the bench on broken copies and checks that each break is counted.

The search logic goes through the kit's stock OpenROAD flow (`flow/run.sh`, bench `flow`), with both library corners in one run, the 5% derate and every port constrained against the clock, the strobe against its falling edge. The detailed router ends with 0 violations, and the worst slack is 0.455 ns at the slow corner and 0.186 ns at the fast one, both on register-to-register hold paths. The whole flow takes about a minute on one core (`flow/README.md`).

Three planted faults are caught by the sign-off's fault check: one unit of the DAC's bit 3 wired to bit 4 (`tests/faults/dac_bit3_unit_on_bit4.patch`, in the layout and the schematic), which leaves up to 1.29 mV of offset at the best code (12 of the 24 seeds over the three corners above the 1.0 mV of `trim_reach`), the decision registered on the strobe's own edge (`decision_on_strobe_edge.patch`, 892 of the logic bench's 1032 cases fail), and half the input capacitor units (`input_array_half_units.patch`, caught by `function_typical`). The drawn core's own fault, the drains of the input quad's lower row swapped between trim_l and trim_r, is caught by LVS in `signoff/core.toml`, and the drawn feedback block's, one Cin unit of xp wired to xm (`feedback_cin_unit_on_xm.patch`), by the netgen comparison that `signoff/feedback.toml` runs in place of signoff's LVS.

## The drawn blocks

![the channel's blocks side by side: core, feedback block, bias, latch](doc/blocks_layout.png)

Each analog block is drawn by one short Magic Tcl script in `layout/` from the kit's device generators, built by `make layout` into `build/layout/`, and signed off as a leaf in its own configuration of kind analog: DRC in the kit's KLayout deck, LVS, extraction (capacitance only) and one row on the block alone at the three corners. The project's own rule script (`make rules`) measures LU.b and the wide-metal spacing on every drawn GDS and finds no violation in any of them.

| block | script | area | DRC | LVS | own row | typical | slow | fast |
|---|---|---|---|---|---|---|---|---|
| core (OTA, trim DAC) | `layout/core.tcl` | 43170 um2 | clean | match | open-loop DC gain, at least 75 dB | 91.6 | 91.3 | 88.1 |
| feedback block | `layout/feedback.tcl` | 201372 um2 | clean | see below | Cin/Cf of xp, 99 to 101 | 99.15 | 99.20 | 99.09 |
| | | | | | Cin/Cf of xm, 99 to 101 | 99.82 | 99.84 | 99.80 |
| bias | `layout/bias.tcl` | 3444 um2 | clean | match | ib_tail, ib_casc, ib_dac, ib_fb within 5 % | 0.9 % | 1.3 % | 1.6 % |
| | | | | | ib_pr, 1.1 to 3.1 pA | 2.07 pA | 1.32 pA | 2.93 pA |
| latch | `layout/latch.tcl` | 258 um2 | clean | match | wrong decisions at +-1 mV over the input common mode | 0 | 0 | 0 |

The figures are from `signoff run` of `signoff/core.toml`, `signoff/feedback.toml`, `signoff/bias.toml` and `signoff/latch.toml` on the extracted blocks. The bias row gives the largest departure of the four microampere outputs from 0.5, 0.3, 0.2 and 0.1 uA, each into a load like the one it feeds. `signoff/core.toml`, `bias.toml` and `latch.toml` end in SIGNOFF PASS.

The core's input quad is a 2 x 2 common centroid in one n-well on the tail with dummies on every side, the loads and mirrors are interdigitated as T2 T4 T6 T8 T8 T6 T4 T2, and the 48 DAC units sit point-symmetric in an 8 x 6 array inside a ring of dummies.

The feedback block's 202 Cin and Cf units lie in one 12 x 17 array inside a ring of dummies. The two sides alternate by column, mirrored about the centre, so they share a centroid, and the two Cf units sit in the middle row. The pseudo-resistor chains are drawn alike and side by side below the array, one isolated p-well an element, with the hold capacitors over the elements' boxes, and the servo, the follower, the tap string, the switches, the settle load and the switch drive lie beside them. signoff's LVS cannot read the kit's isolbox in a schematic, so `layout/feedback.tcl` writes Magic's extraction with a line for each drawn isolbox, signoff's pex check compares that netlist with the schematic, and netgen, run by `make feedback-lvs`, reports a unique match; `signoff/feedback.toml` therefore ends in SIGNOFF OPEN on a 'tool:' row. Its planted fault, one Cin unit of xp wired to xm, is caught by that comparison. The bottom plates of the Cin and Cf units sit on xp and xm, not the top plates as they should, because the kit model's series resistor at the top plate left the normal-mode operating point unsolved (`doc/failures/feedback-layout-plate-order.md`).

The bias block's reference and output units stand in one row of 17 units with a dummy at each end, interleaved as R T C D R T T C F P R T R D R C T, so C, D and F share the reference's centroid. The latch is drawn about its centre line, its input pair a 2 x 2 common centroid with dummies, and its drain and latch nodes carry 5.14 and 5.14 fF and 4.23 and 4.23 fF of wiring.

## Departures from an all-sg13_lv OTA, at 1.2 V

| device | choice | reason |
|---|---|---|
| input pair T1 T3 | sg13_hv_pmos, four 400/1 um devices | The thin-oxide PMOS draws picoamperes of gate current, which would set f_low near 100 Hz through the pseudo-resistors. The thick-oxide device has no modelled gate current and lower 1/f noise for its area. |
| loads, mirrors and NMOS cascodes | sg13_hv_nmos | The thin-oxide NMOS has a gm/gds near 40 at the 0.2 V it gets here, which held the DC gain near 60 dB. The thick-oxide device gives 81 to 84 dB. |
| loads T2 T4 | near weak inversion | The output must swing to vcm - 0.1 V on two NMOS devices, so T8 gets only about 0.13 V of Vdsat. Their noise and offset are paid for with area (105/21 um). |
| PMOS mirror T5 T7 | sg13_hv_pmos, 156/10.4 um | The thin-oxide mirror had to trade its 1/f noise against its pole, which sets the phase margin of the settle follower. The thick-oxide device has lower Cox and lower 1/f noise per area, and at W/L = 15 its Vsg of 0.78 V at slow still leaves T6c in saturation. |
| mirror ratio A | 1 | The settle follower drives about 24 pF and needs its phase margin more than the extra transconductance. |

## Using it

The project needs these tools, all present on the chip machine image: ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog 13, Magic, KLayout with the klayout Python module in `$PYTHON_EXE`, Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make startup` | builds the search logic and runs the whole-channel power-up at typical, printing the chosen code (`code`), the offset before trim (`offset_before_mv`), the DC error after trim (`dc_error_mv`) and the gain (`gain_db`) |
| `make test` | builds the search logic and every drawn block, runs the project's own tests, the rule script and the feedback block's netgen comparison, then `signoff run` on each configuration in `signoff/` (the channel, `orpecgamp.toml`, and the drawn blocks, `core.toml`, `feedback.toml`, `bias.toml` and `latch.toml`) |
| `make startup-codes` | recorded run for design review R2, result in `doc/runs/startup_codes.txt` |
| `make startup-ramp` | recorded run for design review R5, result in `doc/runs/startup_ramp.txt` |
| `make headroom` | recorded run for design review R6 and R11, saturation margins at slow in `doc/runs/headroom.txt` |
| `make gate-current` | recorded run for design review R1, gate current of one input device at fast in `doc/runs/gate_current.txt` |
| `make rectify-long` | recorded run for design review R12, R22 and R32, the DC shift of the closed channel at fast and slow under a 2 mV tone at a 12.5 us step, against a run without it (four runs of one core each, in parallel; `scripts/rectify_long.py` takes the difference), in `doc/runs/rectify_long.txt` |
| `make crossings` | each bench once at the crossings of the ranges (`benches/crossings.toml`), result in `doc/runs/crossings.txt` |
| `make logic-test` | the search's tests in Icarus and ngspice: the state-table testbench, the d_cosim smoke test, the model's known answers and the self-checking bench with its reset test |
| `make logic-bench` | the self-checking bench of the search around the model and the reset test, as the `logic` bench runs them |
| `make flow` | the search logic through the kit's stock OpenROAD flow into `build/flow`, printing its routing violations and the worst slack at each library corner |
| `make ecg` | the ten-second ECG-like record through the model after its search, result in `doc/runs/ecg.txt` |
| `make plots` | the datasheet's curves into `doc/plots/`, from plot decks of their own and the model's ECG run |
| `make layout` | draws every block in `layout/` into `build/layout/BLOCK.gds` |
| `make rules` | the project's own measure of LU.b and the wide-metal spacing on every drawn GDS |
| `make feedback-lvs` | netgen's comparison of the drawn feedback block with its schematic, which stands in for signoff's LVS there |
| `make layout-picture` | the layout pictures in `doc/`, one a block and the blocks side by side |

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one block a file: `bias`, `ota`, `trimdac`, `core`, `feedback` (generated by `circuits/gen_feedback.py`), `latch`, `channel` |
| `layout/` | one Magic script a drawn block (`core`, `feedback`, `bias`, `latch`), the picture scripts and the project's rule script |
| `rtl/` | the search `orpec_trim.sv`, its d_cosim top and the channel's real-number model `orpec_model.sv` |
| `flow/` | the search logic's run through the stock OpenROAD flow, its constraints and report reader |
| `benches/` | plain ngspice decks, named as the rows name them |
| `signoff/` | the channel's configuration with the locked limits, one configuration a drawn block and the pending list |
| `tests/` | logic testbenches, script tests, planted faults and test inputs |
| `doc/` | the datasheet, its plots, the design review, design failures and recorded runs |

## Open items

Every row of the specification is built and has a bench, and every binding row is met at every corner and seed that it names, so `signoff/pending` lists no row of the specification. These findings stand in `signoff/pending`, and the channel is not ready for release while they do:

- `feedback_in_channel`: the channel benches run the feedback block's schematic. With its extracted netlist, out read 1.81 mV 1 ms after the search at fast without mismatch, where the schematic reads 0.91 mV and `dc_after_search` allows 1.5 mV, and the CMRR at typical fell from 88.9 dB to 54 dB over five seeds. xp carries 42 fF more wiring to vss than xm, and about 0.8 mV of the shift after the search comes from couplings between the block's signal nets that a bisection of its wiring did not pin down (`doc/failures/feedback-layout-channel.md`).
- `feedback:lvs:feedback`, a 'tool:' row: signoff's LVS cannot read the kit's isolbox in a schematic, so the drawn feedback block is compared by signoff's pex check and by netgen (`make feedback-lvs`), and `signoff/feedback.toml` ends in SIGNOFF OPEN.
- `feedback_plate_order`: the bottom plates of the Cin and Cf units sit on xp and xm, because the kit model's series resistor at the top plate left the normal-mode operating point unsolved (`doc/failures/feedback-layout-plate-order.md`).
- `noise_budget`: the noise row (5 uVrms) is met, but the architecture's budget of 4.0 uVrms is not at fast (4.34 uVrms), since above the holds' corner xm sees the first element's noise current alone (`doc/failures/tap-drive-mismatch.md`).
- `after_search_noise`: the rows for out - vcm 1, 10 and 100 ms after the search read noiseless transients, and the noise that S_p and S_m hold as they open fails their 1.5 mV (Results, the paragraph that begins "Right after the search"). No bench reads it.
- `chain_match`: the two pseudo-resistors are 2.3 % apart at fast without mismatch, against the architecture's 2 %, and no restore cycle is built. The recovery row is met.

The kit's KLayout deck misses some wide-metal spacing errors (`kit_deck_wide_metal`, a 'tool:' row), and the project's own rule script stands in for it. The notes in `doc/failures/` record what was tried.
