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

Every figure below comes from the schematic (SPICE netlists with the kit's junction areas and estimated wire loads), none from an extracted layout. The figures come from one `signoff run signoff/orpecgamp.toml` on this tree, whose logs land in `build/signoff/orpecgamp/spec/`. Every row that has a bench is met. The verdict stays SIGNOFF OPEN while the parts listed under Not built yet stand in `signoff/pending`. Mismatch rows use the kit's mismatch models with fixed seeds.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| gain at 10 Hz (`ac`) | 39.0 to 40.5 dB | 39.94 | 39.93 | 39.88 | met |
| f_low (`ac`) | at most 1 Hz | 0.0072 | 0.0016 | 0.27 | met |
| f_high (`ac`) | at least 1 kHz | 20.6 kHz | 21.4 kHz | 18.3 kHz | met |
| input noise, 1 Hz to 500 Hz (`noise`) | at most 5 uVrms | 4.03 | 3.85 | 4.48 | met |
| DC error after trim (`startup`, worst of 5 seeds) | at most 1.5 mV | 0.57 | 0.51 | 0.70 | met |
| trim reach (`trim`, worst of 8 seeds) | at most 1.0 mV | 0.38 | 0.34 | 0.45 | met |
| THD at 2 mV pp, 10 Hz (`thd`) | at most 1 % | 0.12 | 0.07 | 0.40 | met |
| supply current (`supply`) | at most 12 uA | 7.58 | | | met |
| CMRR at 50 Hz (`cmrr`, worst of 5 seeds, stretch) | at least 70 dB | 85.7 | | | met |
| gain after own trim (`startup`) | 39.0 to 40.5 dB | 39.93 | 39.93 | 39.87 | met |
| trim cycles (`startup`) | exactly 20 | 20 | 20 | 20 | met |
| offset before trim (`startup`, worst of 5 seeds, stretch) | reported | 1.02 mV | 0.98 mV | 1.10 mV | |
| phase margin, normal mode (`loop`) | at least 60 deg | 88.7 | 88.9 | 89.1 | met |
| phase margin, settle follower (`loop`) | at least 60 deg | 72.6 | 66.9 | 70.9 | met |
| latch decisions at +-1 mV (`latch_decide`) | no error | 0 | 0 | 0 | met |
| pseudo-resistor over off-switch conductance (`feedback_pr`) | at least 10 at fast | | | 27.8 | met |
| leakage error at the output, untrimmed (`feedback_pr`, worst of 8 seeds) | at most 0.2 mV at fast | | | 0.080 | met |

The code chosen without mismatch is 01111 at every corner, and the trim step is 0.80 mV at the input at typical (0.76 at slow, 0.91 at fast). DC error and offset before trim are read in the settle state, where out - vcm is the input offset, because in normal mode the DC point is the same but Newton does not converge on the teraohm nodes at slow (see `doc/failures/dc-error-slow.md`). The settle state shorts the feedback pseudo-resistor, so DC error leaves out the leakage error, which the leakage row gives on its own: the DC current that the junctions and off switches push into xp and xm, times each node's resistance, the two parts added. The output stays within 0.4 mV of vcm over the first 10 ms of normal mode at every corner. At fast it has moved to 1.15 mV after 100 ms, after the 100 Hz test tone, because the pseudo-resistors rectify a large output swing a little.

One startup run at typical takes 23 s on one core: the search with the clock stopped after `done`, then 100 ms of normal mode with the tone. The whole `signoff run` took 2 min 33 s on 8 cores.

## Departures from an all-sg13_lv OTA, at 1.2 V

| device | choice | reason |
|---|---|---|
| input pair T1 T3 | sg13_hv_pmos, four 400/1 um devices | The thin-oxide PMOS draws picoamperes of gate current, which would set f_low near 100 Hz through the pseudo-resistors. The thick-oxide device has no modelled gate current and lower 1/f noise for its area. |
| loads, mirrors and NMOS cascodes | sg13_hv_nmos | The thin-oxide NMOS has a gm/gds near 40 at the 0.2 V it gets here, which held the DC gain near 60 dB. The thick-oxide device gives 81 to 84 dB. |
| loads T2 T4 | near weak inversion | The output must swing to vcm - 0.1 V on two NMOS devices, so T8 gets only about 0.13 V of Vdsat. Their noise and offset are paid for with area (80/16 um). |
| PMOS mirror T5 T7 | sg13_hv_pmos, 120/8 um | The thin-oxide mirror had to trade its 1/f noise against its pole, which sets the phase margin of the settle follower. The thick-oxide device has lower Cox and lower 1/f noise per area, and at W/L = 15 its Vsg of 0.78 V at slow still leaves T6c in saturation. |
| mirror ratio A | 1 | The settle follower drives about 24 pF and needs its phase margin more than the extra transconductance. |

## Using it

The project needs these tools, all present on the chip machine image: ngspice 45 with XSPICE and `vlnggen`, Verilator 5, Icarus Verilog, Python 3, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this workplace, which judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

| command | what it does |
|---|---|
| `make startup` | builds the search logic and runs the whole-channel power-up at typical, printing the chosen code (`code`), the offset before trim (`offset_before_mv`), the DC error after trim (`dc_error_mv`) and the gain (`gain_db`) |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on each configuration in `signoff/` |
| `make startup-codes` | recorded run for design review R2, result in `doc/runs/startup_codes.txt` |
| `make startup-ramp` | recorded run for design review R5, result in `doc/runs/startup_ramp.txt` |
| `make headroom` | recorded run for design review R6 and R11, saturation margins at slow in `doc/runs/headroom.txt` |

## Layout of the tree

| folder | contents |
|---|---|
| `circuits/` | one block a file: `bias`, `ota`, `trimdac`, `core`, `feedback` (generated by `circuits/gen_feedback.py`), `latch`, `channel` |
| `rtl/` | the search `orpec_trim.sv` and its d_cosim top |
| `benches/` | plain ngspice decks, named as the rows name them |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | logic testbenches, script tests, planted faults and test inputs |
| `doc/` | design review, design failures and recorded runs |

## Not built yet

The real-number model and its agreement bench, the logic's self-checking bench around the model, its Icarus reset test and its stock OpenROAD flow, the drawn core with its configuration of kind analog, and three of the four planted faults. Each stands in `signoff/pending`.
