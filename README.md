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
                                                  feedback PR's gates and wells
```

The feedback pseudo-resistor is four thick-oxide PMOS elements in series, each in its own well, with gate and well on a tap at its own midpoint. A unity follower of fb drives an rhigh string to vcm, and the string gives the taps, so every element conducts oddly in the output swing and a continuous signal leaves the output's DC where it was. S_m is the inner half of a T whose middle node sits at vcm in normal mode, so S_m holds no voltage while out swings.

## Results

The core (OTA and trim DAC) is drawn in Magic from the kit's device generators (`layout/core.tcl`), and every channel bench below runs with the extracted core in place. Logs land in `build/signoff/orpecgamp/spec/`, and mismatch rows use the kit's mismatch models with fixed seeds.

| row | limit | typical | slow | fast | from | status |
|---|---|---|---|---|---|---|
| gain at 10 Hz (`ac`) | 39.0 to 40.5 dB | 39.94 | 39.94 | 39.89 | extracted core | met |
| f_low (`ac`) | at most 1 Hz | 0.0071 | 0.0017 | 0.27 | extracted core | met |
| f_high (`ac`) | at least 1 kHz | 21.6 kHz | 22.5 kHz | 19.1 kHz | extracted core | met |
| input noise, 1 Hz to 500 Hz (`noise`) | at most 5 uVrms | 3.53 | 3.39 | 3.93 | extracted core | met |
| DC error after trim (`startup`, worst of 5 seeds) | at most 1.5 mV | 0.35 | 0.32 | 0.42 | extracted core | met |
| trim reach (`trim`, worst of 8 seeds) | at most 1.0 mV | 0.39 | 0.37 | 0.45 | extracted core | met |
| THD at 2 mV pp, 10 Hz (`thd`) | at most 1 % | 0.11 | 0.064 | 0.38 | extracted core | met |
| supply current (`supply`) | at most 12 uA | 7.60 | | | extracted core | met |
| CMRR at 50 Hz (`cmrr`, 5 seeds, stretch) | at least 70 dB | 88.0 | | | extracted core | 2 of 5 seeds measured |
| gain after own trim (`startup`) | 39.0 to 40.5 dB | 39.93 | 39.93 | 39.87 | extracted core | met |
| trim cycles (`startup`) | exactly 20 | 20 | 20 | 20 | extracted core | met |
| offset before trim (`startup`, worst of 5 seeds, stretch) | reported | 0.67 mV | 0.64 mV | 0.73 mV | extracted core | |
| phase margin, normal mode (`loop`) | at least 60 deg | 86.6 | no value | 87.1 | extracted core | open at slow |
| phase margin, settle follower (`loop`) | at least 60 deg | 57.0 | no value | 55.3 | extracted core | missed |
| latch decisions at +-1 mV (`latch_decide`) | no error | 0 | 0 | 0 | schematic latch | met |
| pseudo-resistor over off-switch conductance (`feedback_pr`) | at least 10 at fast | | | 27.8 | schematic feedback block | met |
| leakage error at the output, untrimmed (`feedback_pr`, worst of 8 seeds) | at most 0.2 mV at fast | | | 0.080 | schematic feedback block | met |
| DC shift under a 2 mV pp tone (`rectify`) | at most 0.5 mV | 10.1 | 15.0 | 5.12 | schematic feedback block | missed |
| open-loop DC gain of the core (`core_gain`, `signoff/core.toml`) | at least 75 dB | 91.1 | 88.1 | 88.0 | extracted core | met |

The figures come from the `.ci/run` of a clean clone of this tree (`signoff run` on both configurations), except the open-loop gain, which comes from `signoff run signoff/core.toml` in the same run. "Extracted core" means the channel bench ran with the drawn core extracted by Magic (capacitance only) and the schematic bias, feedback block and latch around it. `circuits/channel.spice` keeps its estimated wire loads for the wiring outside the drawn core (xp and xm from the capacitor array to the pair, out and vcm). The three rows that are not met, and the CMRR seeds without a figure, stand in `signoff/pending` and are described below.

The search now centres its residual. One extra DAC unit goes to the left load while run is low, which moves every decision by half a step, so the DC error after trim is at most half a step plus mismatch (0.42 mV worst against 0.70 mV before). The code chosen without mismatch is 10000 at typical and 01111 at slow and fast, and the trim step is 0.80 mV at the input at typical (`signoff sim signoff/orpecgamp.toml trim --corner typical --samples 0`). DC error and offset before trim are read in the settle state, where out - vcm is the input offset, because in normal mode the DC point is the same but Newton does not converge on the teraohm nodes (see `doc/failures/dc-error-slow.md`). The trim bench counts the code up in one transient and reads each offset after 40 us, since a fresh operating point at each code failed at single codes with the extracted core. The settle state shorts the feedback pseudo-resistor, so DC error leaves out the leakage error, which the leakage row gives on its own. After the search, out stays within 0.41 mV of vcm over the first 10 ms of normal mode at every corner.

The normal-mode operating point on the teraohm nodes is the weak spot of these benches. With the extracted core it needs a nodeset of vcm on every teraohm node, and the loop bench still finds none at slow, so the normal-mode phase margin has no figure there (87.0 degrees at slow with the schematic core). The settle follower lost its margin when the loads and mirrors were enlarged for the noise budget, and the switched settle load that restores it (66 to 70 degrees in the settle state alone) leaves the normal-mode benches without an operating point at slow. The same happens to the repairs of the DC shift under signal: S_m's body on vcm halves it at fast (2.49 mV), and one well and gate per element of the feedback pseudo-resistor brings fast to 0.63 mV, but neither converges at slow, and at typical and slow the per-element taps cannot follow a 10 Hz or 100 Hz swing. The closed channel at fast settles 4.78 mV above its DC point under a continuous 2 mV peak-to-peak tone (`make rectify-long`, recorded as a fail on the schematic core, before the core was drawn).

The crossings of the ranges (ss at 1.32 V and 0 C, ss at 70 C, ss with the best passives, ff at 1.08 V and 70 C, ff with the worst passives) were run once with the extracted core, each bench without mismatch (`make crossings`, `doc/runs/crossings.txt`). Every row with a figure there is met but the settle follower's phase margin (57.7 degrees at ss, 70 C). At ss, 0 C, 1.32 V the normal-mode benches find no operating point, and the loop bench finds none at four of the five crossings. That run used the loop bench with a source at its break, before the break became a 1 Ohm resistor.

One startup run at typical takes 65 s on one core with the extracted core. The whole `.ci/run` took 18 min 55 s on 8 cores, 17 min of it in `signoff run signoff/orpecgamp.toml`.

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

The project needs these tools, all present on the chip machine image: ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog, Magic, KLayout with the klayout Python module in `$PYTHON_EXE`, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make startup` | builds the search logic and runs the whole-channel power-up at typical, printing the chosen code (`code`), the offset before trim (`offset_before_mv`), the DC error after trim (`dc_error_mv`) and the gain (`gain_db`) |
| `make test` | builds the search logic and the core's layout, runs the project's own tests and rule script, then `signoff run` on each configuration in `signoff/` (the channel, `orpecgamp.toml`, and the drawn core, `core.toml`) |
| `make startup-codes` | recorded run for design review R2, result in `doc/runs/startup_codes.txt` |
| `make startup-ramp` | recorded run for design review R5, result in `doc/runs/startup_ramp.txt` |
| `make headroom` | recorded run for design review R6 and R11, saturation margins at slow in `doc/runs/headroom.txt` |
| `make gate-current` | recorded run for design review R1, gate current of one input device at fast in `doc/runs/gate_current.txt` |
| `make rectify-long` | recorded run for design review R12, the DC shift of the closed channel at fast under a 2 mV tone in `doc/runs/rectify_long.txt` |
| `make crossings` | each bench once at the crossings of the ranges (`benches/crossings.toml`), result in `doc/runs/crossings.txt` |
| `make layout` | draws the core into `build/layout/core.gds` |
| `make rules` | the project's own measure of LU.b and the wide-metal spacing on that GDS |

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one block a file: `bias`, `ota`, `trimdac`, `core`, `feedback` (generated by `circuits/gen_feedback.py`), `latch`, `channel` |
| `layout/` | the Magic script that draws the core, its picture script and the project's rule script |
| `rtl/` | the search `orpec_trim.sv` and its d_cosim top |
| `benches/` | plain ngspice decks, named as the rows name them |
| `signoff/` | the channel's configuration with the locked limits, the core's configuration and the pending list |
| `tests/` | logic testbenches, script tests, planted faults and test inputs |
| `doc/` | design review, design failures and recorded runs |

## Not built yet, and not met

The real-number model and its agreement bench, the logic's self-checking bench around the model, its Icarus reset test and its stock OpenROAD flow, and the two planted faults that come with them are not built. Three rows are not met: the DC shift under signal (`rectified_shift`), the settle follower's phase margin (`stability_settle`), and the normal-mode phase margin at slow, whose operating point does not converge. Each stands in `signoff/pending` with its reason and best figure, and the notes in `doc/failures/` record what was tried.
