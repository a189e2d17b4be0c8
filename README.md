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
                                                  feedback PR's wells
              ib_pr (pA) -- replica servo -- every PR element's gate a shifter's drop
                                             above its well
```

Each pseudo-resistor is four thick-oxide NMOS elements in series, each in its own isolated p-well. On the feedback side the wells sit on taps at their elements' midpoints: a unity follower of fb drives an rhigh string to vcm, and the string gives the taps, so each element's junctions swing an eighth of the output, and an element whose well sits on its midpoint conducts oddly in the swing. On the xp side the wells sit on vcm. Every element's gate sits one shifter's drop above its well, and the shifter carries a copy of the current of a replica servo. The replica, 64 fingers of the element, sinks a few pA that the bias block divides down from iref, so each element conducts a 64th of that current over Ut, whatever the process. The feedback pseudo-resistor reads 2.5, 3.2 and 4.5 TOhm at fast, typical and slow, where it used to spread from 3.5 TOhm to 2.3 POhm with its conduction left to subthreshold leakage. S_m is the inner half of a T whose middle node sits at vcm in normal mode, so S_m holds no voltage while out swings.

## Results

The core (OTA and trim DAC) is drawn in Magic from the kit's device generators (`layout/core.tcl`), and every channel bench below runs with the extracted core in place. Logs land in `build/signoff/orpecgamp/spec/`, and mismatch rows use the kit's mismatch models with fixed seeds.

| row | limit | typical | slow | fast | from | status |
|---|---|---|---|---|---|---|
| gain at 10 Hz (`ac`) | 39.0 to 40.5 dB | 39.97 | 39.96 | 39.94 | extracted core | met |
| f_low (`ac`) | at most 1 Hz | 0.0047 | 0.0003 | 0.25 | extracted core | met |
| f_high (`ac`) | at least 1 kHz | 21.8 kHz | 22.7 kHz | 19.4 kHz | extracted core | met |
| input noise, 1 Hz to 500 Hz (`noise`) | at most 5 uVrms | 3.53 | 3.39 | 3.93 | extracted core | met |
| DC error after trim (`startup`, worst of 5 seeds) | at most 1.5 mV | 0.24 | 0.21 | 0.31 | extracted core | met |
| trim reach (`trim`, worst of 8 seeds) | at most 1.0 mV | 0.25 | 0.23 | 0.31 | extracted core | met |
| THD at 2 mV pp, 10 Hz (`thd`) | at most 1 % | 0.10 | 0.070 | 0.29 | extracted core | met |
| supply current (`supply`) | at most 12 uA | 8.11 | | | extracted core | met |
| CMRR at 50 Hz (`cmrr`, 5 seeds, stretch) | at least 70 dB | 86.9 | | | extracted core | met |
| gain after own trim (`startup`, lowest of 6 runs) | 39.0 to 40.5 dB | 39.96 | 39.95 | 39.91 | extracted core | met |
| trim cycles (`startup`) | exactly 20 | 20 | 20 | 20 | extracted core | met |
| offset before trim (`startup`, worst of 6 runs, stretch) | reported | 0.67 mV | 0.65 mV | 0.73 mV | extracted core | |
| phase margin, normal mode (`loop`) | at least 60 deg | 85.6 | 85.7 | 85.8 | extracted core | met |
| phase margin, settle follower (`loop`) | at least 60 deg | 71.4 | 65.7 | 72.6 | extracted core | met |
| latch decisions at +-1 mV (`latch_decide`) | no error | 0 | 0 | 0 | schematic latch | met |
| pseudo-resistor over off-switch conductance (`feedback_pr`) | at least 10 at fast | | | 15.5 | schematic feedback block | met |
| leakage error at the output, untrimmed (`feedback_pr`, worst of 8 seeds) | at most 0.2 mV at fast | | | 0.165 | schematic feedback block | met |
| DC shift under a 2 mV pp tone (`rectify`, worst of 10 Hz and 100 Hz) | at most 0.5 mV | 0.071 | 0.31 | 0.32 | schematic feedback block | met |
| open-loop DC gain of the core (`core_gain`, `signoff/core.toml`) | at least 75 dB | 91.1 | 88.1 | 88.0 | extracted core | met |

The figures come from the `.ci/run` of a clean clone of this tree (`signoff run` on both configurations), except the open-loop gain, which comes from `signoff run signoff/core.toml` in the same run. "Extracted core" means the channel bench ran with the drawn core extracted by Magic (capacitance only) and the schematic bias, feedback block and latch around it. `circuits/channel.spice` keeps its estimated wire loads for the wiring outside the drawn core (xp and xm from the capacitor array to the pair, out and vcm).

The search centres its residual. One extra DAC unit goes to the left load while run is low, which moves every decision by half a step, so the DC error after trim is at most half a step plus mismatch. The code chosen without mismatch is 10000 at typical and 01111 at slow and fast, and the trim step is 0.80 mV at the input at typical (`signoff sim signoff/orpecgamp.toml trim --corner typical --samples 0`). DC error and offset before trim are read in the settle state, where out - vcm is the input offset. The settle state shorts the feedback pseudo-resistor, so the DC error leaves out the leakage error, which the leakage row gives on its own, and the normal-mode DC point at slow described below.

The small-signal benches (ac, noise, cmrr, loop) take their operating point with a 1e24 H inductor from xm to out and from xp to vcm (`benches/op_aids.inc`). At DC these put xm at out and xp at vcm, where the pseudo-resistors carry no current, and at 0.1 mHz each is over a hundred thousand times the pseudo-resistor. Without them Newton does not converge on the teraohm nodes at slow (`doc/failures/normal-mode-newton.md`). In a probe at fast, where the operating point also converges without them, the ac bench read the same gain and band with and without them. The transient benches (thd, supply) start in the settle state and enter normal mode after 20 to 50 us, as the channel does after its search.

The rectify bench (design review R12 and R17) drives out on the feedback block alone, holds xp and xm, and solves the rectified current against the pseudo-resistor's conductance under the swing. It meets the 0.5 mV at every corner. The closed channel at fast does not agree with it. Under a continuous 2 mV peak-to-peak 100 Hz tone it settles 0.69 mV from the level of a run without the tone (`make rectify-long`, `doc/runs/rectify_long.txt`, 4.78 mV with the earlier feedback block), and 0.58, 0.88 and 0.92 mV with steps of 100, 25 and 12.5 us (`signoff sim` of the bench with the step changed, fast), so it settles near 0.9 mV. That run takes 20 minutes of CPU, twice its budget. In a probe with ideal taps in place of the follower, at the 100 us step, it read 0.24 mV. The open items below say where most of the difference comes from, and the closed channel's figure stands in `signoff/pending`.

In normal mode at slow the pseudo-resistors reach 2.3 POhm, and attoamperes at xp and xm set the output's DC. `make normal-dc` finds the operating point without the aids by one linear step from the aided one: at code 16 without mismatch out sits 0.01, -2.04 and -0.51 mV from vcm at typical, slow and fast, against -0.39, -0.38 and -0.44 mV in the settle state (`doc/runs/normal_dc.txt`). No row judges that point yet, and it stands in `signoff/pending` (design review R21).

The settle follower has its 60 degrees again. Six 2.4 pF units behind 118 kOhm load out in the settle state alone and put a zero below the second pole that the enlarged loads brought. Once the benches had their operating-point aids, the normal-mode benches converge with it in place.

The crossings of the ranges (ss at 1.32 V and 0 C, ss at 70 C, ss with the best passives, ff at 1.08 V and 70 C, ff with the worst passives) were run once with the extracted core, each bench without mismatch (`make crossings`, `doc/runs/crossings.txt`). Every row is met at every crossing. The worst figures there are 18.1 kHz of f_high, 4.06 uVrms of noise and 0.32 % THD at ss and 70 C, 0.25 Hz of f_low at ff and 70 C, 8.32 uA with ff and the worst passives, 85.5 degrees of normal-mode phase margin at ss, 1.32 V and 0 C, and 61.3 degrees for the settle follower at ss with the best passives. The gain stays between 39.93 and 39.98 dB.

After the search, out sits 1.29 mV from vcm 1 ms into normal mode at fast and 1.16 mV after 100 ms (`startup`, no mismatch), against 0.46 mV in the settle state (-0.21 and 0.30 mV at typical and slow), because S_m, S_p and the settle load's switch leave some charge behind as they open.

The whole `.ci/run` of a clean clone took 18 minutes (1080 s), of which the channel's rows took 11.5 and its three planted faults 5.7, and both configurations ended in SIGNOFF PASS. The rectify bench had run past an hour at typical and slow, until its abstol went from 1e-16 to 1e-15 (`doc/failures/rectify-bench.md`). It now takes 2 to 4 minutes a corner.

## Model, search logic and flow

`orpec_model` (`rtl/orpec_model.sv`) is the channel's real-number model for the chip's simulations, and `rtl/README.md` gives its ports, parameters and behaviour. The model bench (`benches/model.py`, row `model_agreement`) runs the channel's own search with the logic in d_cosim, a settle-state sweep of the 32 codes with a latch strobe at each code, and open-loop ramps near the code where the offset changes sign, in one ngspice session on one netlist, so the search and the parameters see one mismatch draw. It extracts the offset table, the ramp's rate, the search shift, the latch offset (less the hold switch's kick) and the saturation levels, runs the model's own search in Icarus on them, and prints the difference of the two output errors after trim, both read from the settle-state table. Gain, f_low and f_high are typed into the bench from the ac bench's figures of the CI run above, because they do not bear on the search. At each of the three corners and three seeds (`signoff sim signoff/orpecgamp.toml model --corner C`), the model's search ended on the channel's own code, 16 in six runs and 15 in three, so `agreement_mv` read 0 in all nine. The extracted rate was 12.9 to 16.4 per us, the search shift 0.34 to 0.41 mV and the latch offset less the kick 0.4 to 9.3 mV. One run takes about 4 minutes of one core (220 to 236 s), so the bench costs about 35 core-minutes in CI, and its time-out is 20 minutes a run.

The logic bench (`logic`, `make logic-bench`) runs `orpec_trim` around the model in Icarus: each of the 32 codes placed at zero offset, then 1000 cases of seeded random offset and DAC non-linearity. Each case must end on the code nearest zero offset, or on a neighbour that lies within twice the latch's resolution plus the step's departure from two search shifts, and `run` must rise exactly 20 cycles after the first edge. It read 0 failures in 1032 cases in 2 s. The reset test asserts rst_n at power-up and at 9 points during and after the search, including around a strobe, and counts every output that is ever unknown after the first reset. It read 0. `tests/scripts/test_logic_bench.py` runs the bench on broken copies and checks that each break is counted.

The search logic goes through the kit's stock OpenROAD flow (`flow/run.sh`, bench `flow`), with both library corners in one run, the 5% derate and every port constrained against the clock, the strobe against its falling edge. The detailed router ends with 0 violations, and the worst slack is 0.455 ns at the slow corner and 0.186 ns at the fast one, both on register-to-register hold paths. The whole flow takes about a minute on one core (`flow/README.md`).

Three planted faults are caught by the sign-off's fault check: one unit of the DAC's bit 3 wired to bit 4 (`tests/faults/dac_bit3_unit_on_bit4.patch`, in the layout and the schematic), which leaves up to 1.03 mV of offset at the best code at typical and 1.21 mV at fast (2 and 6 of 8 seeds above the 1.0 mV of `trim_reach`), the decision registered on the strobe's own edge (`decision_on_strobe_edge.patch`, 892 of the logic bench's 1032 cases fail), and half the input capacitor units (`input_array_half_units.patch`, caught by `function_typical`). The drawn core's own fault, the drains of the input quad's lower row swapped between trim_l and trim_r, is caught by LVS in `signoff/core.toml`.

## The drawn core

![core layout](doc/core_layout.png)

The core measures 43170 um2 (budget 0.06 mm2), passes the kit's DRC deck with no error and matches its schematic in LVS (`signoff run signoff/core.toml`, SIGNOFF PASS). Its open-loop DC gain with bench bias currents and a 2 pF load is 91.1, 88.1 and 88.0 dB at typical, slow and fast. The input quad is a 2 x 2 common centroid in one n-well on the tail with dummies on every side, the loads and mirrors are interdigitated as T2 T4 T6 T8 T8 T6 T4 T2, and the 48 DAC units sit point-symmetric in an 8 x 6 array inside a ring of dummies. The project's own rule script (`make rules`) measures LU.b and the wide-metal spacing on the same GDS and finds no violation.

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
| `make rectify-long` | recorded run for design review R12, the DC shift of the closed channel at fast under a 2 mV tone, against a run without it, in `doc/runs/rectify_long.txt` |
| `make normal-dc` | recorded run for design review R21, the output DC in normal mode against the settle state in `doc/runs/normal_dc.txt` |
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

Every row of the specification is built and has a bench, and every binding row is met at every corner and seed that it names, so `signoff/pending` lists no row of the specification. Two findings stand in `signoff/pending` under the project's own keys, and no row judges them yet:

- `rectify_long`: the closed channel at fast under a continuous 2 mV peak-to-peak 100 Hz tone settles 0.92 mV from a run without the tone with a 12.5 us step, and the last halving of the step moved it by 0.05 mV (`doc/failures/rectified-shift.md`). That is above the 0.5 mV of `rectified_shift`, which the rectify bench meets on the feedback block alone with 0.32 mV at fast. The largest part of the difference comes from the channel's own DC residual. In normal mode xm and fb sit at vcm plus the OTA's residual offset (-0.44 mV at fast), while the tap string's bottom stays on vcm, so every element's gate sits off the middle of its channel and its conduction is no longer odd. The rectify bench with xm and out moved to that residual reads 0.48 mV, and in the channel the shift feeds its own residual. In a probe with the string's bottom on an ideal buffer of xm the closed channel read 0.14 mV instead of 0.69 mV (fast, 50 us step). The tap string must follow the DC of xm, and the rectify bench must hold xm and out at the worst residual. Until then the channel is not ready for release.
- `normal_mode_dc`: in normal mode at slow the pseudo-resistors reach 2.3 POhm, and out sits -2.04 mV from vcm at code 16 without mismatch, against -0.38 mV in the settle state, where the DC error row reads it (`make normal-dc`).

The kit's KLayout deck misses some wide-metal spacing errors (`kit_deck_wide_metal`, a 'tool:' row), and the project's own rule script stands in for it. The notes in `doc/failures/` record what was tried.
