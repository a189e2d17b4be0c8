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

The core (OTA and trim DAC) is drawn in Magic from the kit's device generators (`layout/core.tcl`), and every channel bench below runs with the extracted core in place and the schematic bias, feedback block and latch around it. Logs land in `build/signoff/orpecgamp/spec/`, and mismatch rows use the kit's mismatch models with fixed seeds. Where a row has seeds, the figure is the worst of them at that corner.

| row | limit | typical | slow | fast | from | status |
|---|---|---|---|---|---|---|
| gain at 10 Hz (`ac`) | 39.0 to 40.5 dB | 39.97 | 39.96 | 39.94 | extracted core | met |
| f_low (`ac`) | at most 1 Hz | 0.25 | 0.16 | 0.35 | extracted core | met |
| f_low floor (`ac`, own row) | at least 0.1 Hz | 0.25 | 0.16 | 0.35 | extracted core | met |
| f_high (`ac`) | at least 1 kHz | 21.8 kHz | 22.7 kHz | 19.4 kHz | extracted core | met |
| input noise, 1 Hz to 500 Hz (`noise`) | at most 5 uVrms | 3.62 | 3.44 | 3.97 | extracted core | met |
| DC error after trim, normal mode (`startup`, 5 seeds) | at most 1.5 mV | 0.37 | 0.41 | 0.63 | extracted core | met |
| search residual, settle state (`startup`, 5 seeds) | printed | 0.39 | 0.37 | 0.46 | extracted core | |
| out - vcm 1, 10 and 100 ms after the search (`startup`, 5 seeds, own rows, worst of the three) | at most 1.5 mV | 0.47 | 0.35 | 1.43 | extracted core | met |
| trim reach (`trim`, 8 seeds) | at most 1.0 mV | 0.38 | 0.36 | 0.43 | extracted core | met |
| THD at 2 mV pp, 10 Hz (`thd`) | at most 1 % | 0.11 | 0.075 | 0.28 | extracted core | met |
| supply current (`supply`) | at most 12 uA | 8.15 | | | extracted core | met |
| CMRR at 50 Hz (`cmrr`, 5 seeds, stretch) | at least 70 dB | 88.9 | | | extracted core | met |
| gain after own trim (`startup`) | 39.0 to 40.5 dB | 39.96 | 39.95 | 39.91 | extracted core | met |
| trim cycles (`startup`) | exactly 20 | 20 | 20 | 20 | extracted core | met |
| offset before trim (`startup`, 5 seeds, stretch) | reported | 0.81 mV | 0.80 mV | 0.87 mV | extracted core | |
| phase margin, normal mode (`loop`) | at least 60 deg | 85.6 | 85.7 | 85.8 | extracted core | met |
| phase margin, settle follower (`loop`) | at least 60 deg | 71.4 | 65.7 | 72.6 | extracted core | met |
| recovery from a 20 mV electrode step (`recovery`, 3 seeds, own row) | at most 10 s | 5.7 | 9.7 | 4.0 | extracted core | met |
| model against transistors, normal mode (`model`, 3 seeds) | at most 0.5 mV | 0.061 | 0.093 | 0.014 | model and extracted core | met |
| latch decisions at +-1 mV (`latch_decide`) | no error | 0 | 0 | 0 | schematic latch | met |
| feedback pseudo-resistor (`feedback_pr`) | 1.9 to 4.2 TOhm at fast, at most 7 | 3.17 TOhm | 4.54 TOhm | 2.53 TOhm | schematic feedback block | |
| pseudo-resistor over off-switch conductance (`feedback_pr`) | at least 10 | 69.0 | 93.9 | 21.6 | schematic feedback block | met |
| leakage error at the output, untrimmed (`feedback_pr`, 8 seeds) | at most 0.2 mV at fast | | | 0.019 | schematic feedback block | met |
| DC shift under a 2 mV pp tone (`rectify`, no mismatch, xm and out on vcm) | at most 0.5 mV | 0.15 | 0.19 | 0.067 | schematic feedback block | met |
| open-loop DC gain of the core (`core_gain`, `signoff/core.toml`) | at least 75 dB | 91.1 | 88.1 | 88.0 | extracted core | met |

The figures come from `signoff run signoff/orpecgamp.toml` in the working tree, except those of the startup bench (DC error, residual, the output after the search, offset before trim), which come from the clean-clone CI run described below, because the release of the normal-mode point changed after that run. The open-loop gain of the core comes from `signoff run signoff/core.toml`. The working-tree run took 35 minutes for the channel's rows and 12 for its three planted faults, all caught, on a machine that ran the two closed-channel runs of `make rectify-long` beside it. The clean-clone `.ci/run` (empty HOME) took 45 minutes on that machine, 33 for the channel's rows and 11 for its faults, and both configurations ended in SIGNOFF PASS. Its 209 minutes of CPU put it near 30 minutes on eight cores without the long runs beside it, an estimate that was not run. "Extracted core" means the channel bench ran with the drawn core extracted by Magic (capacitance only). `circuits/channel.spice` keeps its estimated wire loads for the wiring outside the drawn core (xp and xm from the capacitor array to the pair, out and vcm).

The DC error is read where the chip uses the channel: at the operating point of normal mode with the code that the search chose. Newton does not always find that point from scratch under mismatch (slow seed 2 failed), so the startup bench releases it (`benches/op_release.inc`). A dc sweep walks a conductance from xm to out, from xp to vcm and from out to vcm from 1 uS down to 1e-30 S, each point starting from the one before, and the last point is read. `tests/scripts/test_op_release.py` checks on teraohm nodes with known currents that the last point is the free one to 1 uV. At ngspice's default tolerances the point moves by up to 0.17 mV with the path Newton takes (0.15 against 0.31 mV at slow seed 2, 0.53 against 0.63 mV at fast seed 3, with a nodeset and with the release), which is small against the 1.5 mV limit. A tighter abstol made the first point of the release fail at every corner. The search's residual, read in the settle state where out - vcm is the OTA's offset at that code, is printed beside it. The search centres that residual. One extra DAC unit goes to the left load while run is low, which moves every decision by half a step, so the residual is at most half a step plus mismatch. The code chosen without mismatch is 10000 at typical and 01111 at slow and fast, and the trim step is 0.80 mV at the input at typical.

The small-signal benches (ac, noise, cmrr, loop) still take their operating point with a 1e24 H inductor from xm to out and from xp to vcm (`benches/op_aids.inc`), which puts xm at out and xp at vcm at DC. Without them the ac, noise and loop benches converged at every corner without mismatch, but three of the five cmrr seeds did not. The transient benches (thd, supply, recovery) start in the settle state and enter normal mode after 20 to 50 us, as the channel does after its search.

Right after the search the switches' charge holds out away from vcm. At fast it reads 1.37 mV 1 ms into normal mode without mismatch and up to 1.43 mV over the seeds, against 0.46 mV in the settle state, and it relaxes with the pseudo-resistors' time constants, which is why it has a row of its own.

A 20 mV differential step on the electrodes drives out to the rail. It returns with R Cf of the feedback pseudo-resistor, and the step left on xp decays with R_in (Cin + Cf), tens of seconds, so a mismatch between the input and feedback pseudo-resistors leaves a slow tail of (1 - R_f/R_in) times it. At slow seed 1 out took 9.7 s to come back within 1.5 mV, close to the 10 s of the row, and the figure carries about 0.2 s of numerical noise between time steps.

The rectify bench (design review R12, R17 and R22) drives out on the feedback block alone, holds xp and xm, and solves the rectified current against the pseudo-resistor's conductance under the swing. Without mismatch and with xm and out on vcm it meets the 0.5 mV at every corner. With the search's residual on xm and out, or with a mismatch draw, it does not (`rectify_seeds` below).

The crossings of the ranges (ss at 1.32 V and 0 C, ss at 70 C, ss with the best passives, ff at 1.08 V and 70 C, ff with the worst passives) were run again with the pseudo-resistor of set conductance, each bench once without mismatch (`make crossings`, `doc/runs/crossings.txt`). Every row is met at every crossing. The worst figures there are 18.1 kHz of f_high, 4.10 uVrms of noise (over the 4.0 uVrms budget, under the 5 uVrms limit) and 0.32 % THD at ss and 70 C, f_low from 0.15 Hz at ss and 70 C to 0.33 Hz at ff, 1.08 V and 70 C, 8.39 uA with ff and the worst passives, and 61.2 degrees for the settle follower at ss with the best passives.

## Model, search logic and flow

`orpec_model` (`rtl/orpec_model.sv`) is the channel's real-number model for the chip's simulations, and `rtl/README.md` gives its ports, parameters and behaviour. The model bench (`benches/model.py`, row `model_agreement`) runs, in one ngspice session on one netlist, the channel's own search with the logic in d_cosim, normal-mode operating points at the chosen code and the two codes on either side, an ac analysis at the chosen code, a settle-state sweep of the 32 codes with a latch strobe at each code, and open-loop ramps near the code where the offset changes sign, so the search and the parameters see one mismatch draw. It extracts the offset table, gain, f_low and f_high, the normal-mode leakage term (the mean of normal mode less the settle state at the four neighbouring codes, leaving out the code where the two are compared), the ramp's rate, the search shift, the latch offset and the saturation levels. It then runs the model's own search in Icarus and compares the model's normal-mode output after that search with the channel's normal-mode operating point at its own code. In the CI run above the two agreed within 0.061, 0.093 and 0.014 mV at typical, slow and fast (three seeds each), and both searches ended on one code in every run. The normal-mode operating points there differ by 30 to 50 uV between starting points, about Newton's tolerance, and that scatter makes up most of the figure.

The logic bench (`logic`, `make logic-bench`) runs `orpec_trim` around the model in Icarus: each of the 32 codes placed at zero offset, then 1000 cases of seeded random offset and DAC non-linearity. Each case must end on the code nearest zero offset, or on a neighbour that lies within twice the latch's resolution plus the step's departure from two search shifts, and `run` must rise exactly 20 cycles after the first edge. It read 0 failures in 1032 cases in 2 s. The reset test asserts rst_n at power-up and at 9 points during and after the search, including around a strobe, and counts every output that is ever unknown after the first reset. It read 0. `tests/scripts/test_logic_bench.py` runs the bench on broken copies and checks that each break is counted.

The search logic goes through the kit's stock OpenROAD flow (`flow/run.sh`, bench `flow`), with both library corners in one run, the 5% derate and every port constrained against the clock, the strobe against its falling edge. The detailed router ends with 0 violations, and the worst slack is 0.455 ns at the slow corner and 0.186 ns at the fast one, both on register-to-register hold paths. The whole flow takes about a minute on one core (`flow/README.md`).

Three planted faults are caught by the sign-off's fault check: one unit of the DAC's bit 3 wired to bit 4 (`tests/faults/dac_bit3_unit_on_bit4.patch`, in the layout and the schematic), which leaves up to 1.03 mV of offset at the best code at typical and 1.21 mV at fast (2 and 6 of 8 seeds above the 1.0 mV of `trim_reach`), the decision registered on the strobe's own edge (`decision_on_strobe_edge.patch`, 892 of the logic bench's 1032 cases fail), and half the input capacitor units (`input_array_half_units.patch`, caught by `function_typical`). The drawn core's own fault, the drains of the input quad's lower row swapped between trim_l and trim_r, is caught by LVS in `signoff/core.toml`.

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
| `make test` | builds the search logic and the core's layout, runs the project's own tests and rule script, then `signoff run` on each configuration in `signoff/` (the channel, `orpecgamp.toml`, and the drawn core, `core.toml`) |
| `make startup-codes` | recorded run for design review R2, result in `doc/runs/startup_codes.txt` |
| `make startup-ramp` | recorded run for design review R5, result in `doc/runs/startup_ramp.txt` |
| `make headroom` | recorded run for design review R6 and R11, saturation margins at slow in `doc/runs/headroom.txt` |
| `make gate-current` | recorded run for design review R1, gate current of one input device at fast in `doc/runs/gate_current.txt` |
| `make rectify-long` | recorded run for design review R12, R22 and R32, the DC shift of the closed channel at fast and slow under a 2 mV tone at a 12.5 us step, against a run without it, in `doc/runs/rectify_long.txt` |
| `make crossings` | each bench once at the crossings of the ranges (`benches/crossings.toml`), result in `doc/runs/crossings.txt` |
| `make logic-test` | the search's tests in Icarus and ngspice: the state-table testbench, the d_cosim smoke test, the model's known answers and the self-checking bench with its reset test |
| `make logic-bench` | the self-checking bench of the search around the model and the reset test, as the `logic` bench runs them |
| `make flow` | the search logic through the kit's stock OpenROAD flow into `build/flow`, printing its routing violations and the worst slack at each library corner |
| `make ecg` | the ten-second ECG-like record through the model after its search, result in `doc/runs/ecg.txt` |
| `make plots` | the datasheet's curves into `doc/plots/`, from plot decks of their own and the model's ECG run |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make rules` | the project's own measure of LU.b and the wide-metal spacing on that GDS |

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one block a file: `bias`, `ota`, `trimdac`, `core`, `feedback` (generated by `circuits/gen_feedback.py`), `latch`, `channel` |
| `layout/` | the Magic script that draws the core, its picture script and the project's rule script |
| `rtl/` | the search `orpec_trim.sv`, its d_cosim top and the channel's real-number model `orpec_model.sv` |
| `flow/` | the search logic's run through the stock OpenROAD flow, its constraints and report reader |
| `benches/` | plain ngspice decks, named as the rows name them |
| `signoff/` | the channel's configuration with the locked limits, the core's configuration and the pending list |
| `tests/` | logic testbenches, script tests, planted faults and test inputs |
| `doc/` | the datasheet, its plots, the design review, design failures and recorded runs |

## Open items

Every row of the specification is built and has a bench, and every binding row is met at every corner and seed that it names, so `signoff/pending` lists no row of the specification. Two findings stand in `signoff/pending` under the project's own keys, and the channel is not ready for release while they do:

- `rectify_seeds`: the rectify bench meets the 0.5 mV only without mismatch and with xm and out on vcm. With the search's residual budget of 0.8 mV on xm and out it reads 0.37 and 0.24 mV at fast (-0.8 and +0.8 mV), 0.53 mV at typical and 0.64 mV at slow, and two mismatch seeds at fast read 0.37 and 0.68 mV. The tap string's bottom on vcm accounts for the residual's share, which an ideal buffer of xm at the bottom removes. The mismatch draws come mostly from the elements, shifters and string themselves, because they make the chain's conduction uneven along its length, so the wells leave their midpoints in phase with the swing (0.25 and 0.48 mV with ideal buffers at both ends of the string). The tap drive that removes both is not built yet (`doc/failures/tap-drive-mismatch.md`, design review R22 and R30).
- `rectify_long`: the closed channel under a continuous 2 mV 100 Hz tone at a 12.5 us step, without mismatch (`make rectify-long`). At slow over 5 s the shift against a run without the tone read -1.50, -0.49, -0.05, -0.05, +0.09, +0.32 and +0.23 mV at 0.71 to 4.99 s, so it ends under the 0.5 mV but has not settled to better than about 0.2 mV. The run at fast over 3.5 s reached the bench's 180-minute time-out in its second transient (the run without the tone) after 9761 s of CPU and gave no figure, and `doc/runs/rectify_long.txt` records the pair as failed. With the earlier feedback block the closed channel read 0.92 mV at fast.

The kit's KLayout deck misses some wide-metal spacing errors (`kit_deck_wide_metal`, a 'tool:' row), and the project's own rule script stands in for it. The notes in `doc/failures/` record what was tried.
