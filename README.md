# orpecgamp

orpecgamp is a single-lead ECG input channel for a wearable patch chip on IHP SG13G2. A capacitive-feedback amplifier with a gain of 100 (40 dB) is built around Krummenacher's single-stage cascode OTA, as Vittoz analyses it in "The Design of High-Performance Analog Circuits on Digital CMOS Chips", section III.B. At every power-up a 5-bit successive-approximation search trims the OTA offset through a steered current DAC. The OTA itself, open loop, is the preamplifier of a StrongARM latch, and the switches on the teraohm input nodes hold xp and xm at vcm through the search and then preset them, so the channel leaves the search already at its DC point.

```
 inp --[Cin]--+----------- xp ----------------+ +
              +--[Cf]--------- vcm            |
              +--[PR, 4 in series]-- vcm     +-+-------------+
              +--S_p--------------- vcm      | core: OTA+DAC |-- out --+-- 2 pF next stage
                                             |               |         +-- S_rst -- vcm
 inn --[Cin]--+----------- xm ---------------+ -             |         +-- latch(out, vcm) -> cmp
              +--[Cf]------+                 +-+------+------+
              +--[PR]------+ fb -- S_fb_out -- out             bias <- iref
              +--S_m-------+   +-- S_fb_vcm -- vcm             code[4:0], controls <- orpec_trim
```

## Results

The core (OTA and trim DAC) is drawn in Magic from the kit's device generators (`layout/core.tcl`) and every channel bench below runs with the extracted core in place (capacitance only), so each figure marked "extracted core" comes from the drawn core with the schematic bias, feedback block and latch around it. The figures come from one `signoff run signoff/orpecgamp.toml` on this tree, whose logs land in `build/signoff/orpecgamp/spec/`. Mismatch rows use the kit's mismatch models with fixed seeds.

@TABLE@

@NOTES@

## The drawn core

![core layout](doc/core_layout.png)

The core measures @AREA@ um2 (budget 0.06 mm2), passes the kit's DRC deck with no error and matches its schematic in LVS (`signoff run signoff/core.toml`, SIGNOFF PASS). Its open-loop DC gain with bench bias currents and a 2 pF load is @OLG@ dB at typical, slow and fast. The input quad is a 2 x 2 common centroid in one n-well on the tail with dummies on every side, the loads and mirrors are interdigitated as T2 T4 T6 T8 T8 T6 T4 T2, and the 48 DAC units sit point-symmetric in an 8 x 6 array inside a ring of dummies. The project's own rule script (`make rules`) measures LU.b and the wide-metal spacing on the same GDS and finds no violation.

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
