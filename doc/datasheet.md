# orpecgamp: single-lead ECG input channel, IHP SG13G2

orpecgamp amplifies one ECG lead by 100 (40 dB) from two electrodes into a 2 pF load, with a band from 0.16 to 0.35 Hz up to about 20 kHz and 3.6 uVrms of input noise from 1 Hz to 500 Hz. A capacitive-feedback amplifier is built around Krummenacher's single-stage cascode OTA, and the OTA's offset is trimmed at every power-up. The search logic `orpec_trim` runs a 5-bit successive approximation in 20 cycles of a 32.768 kHz clock, using the OTA open loop as the preamplifier of a StrongARM latch, and then hands the channel over to normal mode already at its DC point. The channel draws 8.1 uA from 1.2 V at typical, and its drawn core (OTA and trim DAC) measures 43170 um2.

A real-number SystemVerilog model of the channel, `rtl/orpec_model.sv`, comes with it for the chip's own simulations. Its search parameters are extracted from the transistors at each corner and seed, and in the nine runs of its bench (three corners, three seeds) its search ended on the transistor channel's own code.

## Block diagram

```
 inp --[Cin]--+----------- xp ------------+ +
              +--[Cf]--------- vcm        |
              +--[PR]--------- vcm      +-+-------------+
              +--S_p---------- vcm      | core: OTA+DAC |-- out --+-- load (2 pF)
                                        |               |         +-- S_rst -- vcm
 inn --[Cin]--+----------- xm ----------+ -             |         +-- latch(out, vcm) -- cmp
              +--[Cf]-----+             +-+------+------+
              +--[PR]-----+ fb -- S_fb_out -- out         bias <-- iref
              +--S_m------+    +- S_fb_vcm -- vcm         c4..c0, run, settle, rst_out,
                                                          strobe <-- orpec_trim
```

Cin is 20 pF and Cf 200 fF on each side, so the gain is Cin/Cf. The pseudo-resistors (PR) are four thick-oxide NMOS elements in series, each in its own isolated p-well, and they set the high-pass corner with Cf. Their conductance is set by a replica servo from a few pA of the bias block, so the feedback one reads 2.5 to 4.5 TOhm over the corners. On the feedback side each element's well sits on its own tap of a string that a follower of fb drives, and on the xp side on vcm. Every gate sits a shifter's drop above its well. The switches S_p and S_m hold xp and xm at vcm through the search and preset them at its end.

## Pins

The analog macro is the subcircuit `channel` (`circuits/channel.spice`), and the search is the module `orpec_trim` (`rtl/orpec_trim.sv`).

| pin | block | direction | level | driven by | use |
|---|---|---|---|---|---|
| vdd, vss | channel | supply | 1.08 to 1.32 V | chip supply | |
| inp, inn | channel | in | mV signal on a common mode of 0.38 V (every bench) | electrodes (10 kOhm each) | ECG lead, AC coupled by Cin |
| vcm | channel | in | 0.38 V | chip reference, low impedance | common mode of xp, xm and out |
| iref | channel | in | 0.5 uA into the pin | chip current reference | bias of OTA, DAC and follower |
| out | channel | out | vcm +- 0.1 V in use | OTA | output, into up to 2 pF |
| cmp | channel | out | CMOS | latch | decision to `orpec_trim` |
| run, settle, rst_out, strobe | channel | in | CMOS | `orpec_trim` | switch and latch controls |
| c4..c0 | channel | in | CMOS | `orpec_trim` | trim code |
| clk | orpec_trim | in | CMOS | chip, 32.768 kHz | search clock |
| rst_n | orpec_trim | in | CMOS, active low | chip power-on reset | starts a search |
| done | orpec_trim | out | CMOS | `orpec_trim` | high in normal mode |
| code[4:0] | orpec_trim | out | CMOS | `orpec_trim` | trim code, to c4..c0 |

Every control is low in reset, and low is the state in which xp, xm and fb are held at vcm. A chip that powers up with the logic in reset therefore starts the channel in a safe state.

## Operating conditions

| item | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| vcm | | 0.38 | | V |
| iref | | 0.5 | | uA |
| electrode resistance | | 10 | | kOhm each |
| load on out | | 2 | | pF |
| clock | | 32.768 | | kHz |

The slow corner is ss, 1.08 V, 0 C with the worst passives, and the fast corner ff, 1.32 V, 70 C with the best passives. Mismatch rows use the kit's mismatch models with fixed seeds at the typical corner or at every corner, as the table says.

## Results

Min and max are over the slow, typical and fast corners, and over the seeds where a row has any. Typ is the typical corner without mismatch. "Extracted core" means the channel ran with the drawn core extracted by Magic (capacitance only) and the schematic bias, feedback block and latch around it. Unless the row says otherwise, the figures come from `signoff run signoff/orpecgamp.toml` in the working tree, and those of the startup bench from the clean-clone CI run (see the README's Results).

| parameter | conditions | min | typ | max | unit | limit | from |
|---|---|---|---|---|---|---|---|
| mid-band gain | 10 Hz | 39.94 | 39.97 | 39.97 | dB | 39 to 40.5 | extracted core |
| low -3 dB corner | | 0.16 | 0.25 | 0.35 | Hz | 0.1 to 1 | extracted core |
| high -3 dB corner | | 19.4 | 21.8 | 22.7 | kHz | at least 1 | extracted core |
| input noise | 1 Hz to 500 Hz, sources included | 3.44 | 3.62 | 3.97 | uVrms | at most 5 | extracted core |
| THD | 2 mV pp at 10 Hz | 0.075 | 0.11 | 0.28 | % | at most 1 | extracted core |
| supply current | 1.2 V, 27 C, from a transient | | 8.15 | | uA | at most 12 | extracted core |
| CMRR | 50 Hz, 5 seeds at typical | 88.9 | | 92.3 | dB | at least 70 (stretch row) | extracted core |
| output DC error after trim | normal mode at the search's code, 5 seeds a corner | 0.02 | 0.37 | 0.63 | mV | at most 1.5 | extracted core |
| search residual | settle state, 5 seeds a corner | 0.003 | 0.39 | 0.46 | mV | | extracted core |
| output 1, 10 and 100 ms after the search | 5 seeds a corner | 0.01 | 0.21 | 1.43 | mV | at most 1.5 | extracted core |
| input offset left by the best code | 8 seeds a corner | 0.003 | | 0.43 | mV | at most 1.0 | extracted core |
| input offset before trim | code 16, 5 seeds a corner | 0.08 | 0.39 | 0.87 | mV | reported | extracted core |
| gain after the channel's own search | logic in d_cosim | 39.91 | 39.96 | 39.96 | dB | 39 to 40.5 | extracted core |
| cycles from reset release to the final code | | 20 | 20 | 20 | cycles | exactly 20 | extracted core |
| phase margin, normal mode | 2 pF load | 85.6 | 85.6 | 85.8 | deg | at least 60 | extracted core |
| phase margin, settle follower | | 65.7 | 71.4 | 72.6 | deg | at least 60 | extracted core |
| return after a 20 mV differential electrode step | within 1.5 mV, 3 seeds a corner | 2.4 | | 9.7 | s | at most 10 | extracted core |
| latch decisions at +-1 mV | input common mode 0.25 to 0.5 V and after a rail | 0 | 0 | 0 | errors | none | schematic latch |
| feedback pseudo-resistor | small signal, out at vcm | 2.53 | 3.17 | 4.54 | TOhm | | schematic feedback block |
| pseudo-resistor over off-switch conductance | | 21.6 | 69.0 | 93.9 | x | at least 10 | schematic feedback block |
| untrimmed leakage error at out | fast, 8 seeds | 0.0007 | | 0.019 | mV | at most 0.2 | schematic feedback block |
| DC shift under a continuous 2 mV pp tone | worst of 10 Hz and 100 Hz, no mismatch, xm and out on vcm | 0.067 | 0.15 | 0.19 | mV | at most 0.5 | schematic feedback block |
| the same, with the search's residual of 0.8 mV or a mismatch seed | | 0.24 | 0.53 | 0.68 | mV | at most 0.5, not met | schematic feedback block (`doc/failures/tap-drive-mismatch.md`) |
| DC shift of the closed channel under the same tone | 100 Hz, slow, no mismatch, 12.5 us step, at 5 s | | | 0.23 | mV | at most 0.5, not settled | extracted core, recorded run (`make rectify-long`) |
| open-loop DC gain of the core | bench bias, 2 pF | 88.0 | 91.1 | 91.1 | dB | at least 75 | extracted core (`signoff/core.toml`) |
| model against transistors | normal-mode output after trim, 3 seeds a corner | 0.002 | | 0.093 | mV | at most 0.5 | model and extracted core |
| search logic, self-checking bench | 1032 cases | | 0 | | failures | none | RTL in Icarus |
| search logic, unknown outputs after reset | 10 reset points | | 0 | | outputs | none | RTL in Icarus |
| search logic, routing violations | stock OpenROAD flow | | 0 | | | none | routed block |
| search logic, worst slack | 5% derate, at the fast and the slow library corner | 0.19 | | 0.46 | ns | at least 0 | routed block |

The crossings of the ranges (ss at 1.32 V and 0 C, ss at 70 C, ss with the best passives, ff at 1.08 V and 70 C, ff with the worst passives) were run once without mismatch (`make crossings`, `doc/runs/crossings.txt`). Every row holds there, and the worst figures are 18.1 kHz of f_high, 4.10 uVrms of noise and 0.32 % THD at ss and 70 C, and 61.2 degrees for the settle follower at ss with the best passives.

## Curves

![gain against frequency](plots/gain.png)

![input noise density](plots/noise.png)

![offset against code](plots/trim.png)

![power-up search](plots/startup.png)

![ECG record through the model](plots/ecg.png)

Each plot names its run. `make plots` remakes them from plot decks of their own (`doc/plots/`), all without mismatch.

## Departures at 1.2 V

The OTA was planned around thin-oxide devices. At 1.2 V and with teraohm input nodes several of them had to be thick-oxide.

| device | choice | reason |
|---|---|---|
| input pair | sg13_hv_pmos, four 400/1 um devices | The thin-oxide PMOS draws picoamperes of gate current, which would set f_low near 100 Hz through the pseudo-resistors. The thick-oxide device has no modelled gate current and lower 1/f noise for its area. |
| loads, mirrors and NMOS cascodes | sg13_hv_nmos | The thin-oxide NMOS has a gm/gds near 40 at the 0.2 V it gets here, which held the DC gain near 60 dB. The thick-oxide device gives 81 to 84 dB. |
| loads | near weak inversion | The output must swing to vcm - 0.1 V on two NMOS devices, so the cascoded load gets only about 0.13 V of Vdsat. Its noise and offset are paid for with area (105/21 um). |
| PMOS mirror | sg13_hv_pmos, 156/10.4 um | The thin-oxide mirror had to trade its 1/f noise against its pole, which sets the settle follower's phase margin. |
| mirror ratio | 1 | The settle follower drives about 24 pF and needs its phase margin more than the extra transconductance. |

## Integration

**vcm and iref.** vcm must be a low-impedance 0.38 V reference, because S_rst, S_p and S_fb_vcm dump charge into it during the search and the latch compares out against it. iref is 0.5 uA into the pin. The DAC step, the OTA's transconductance and the follower's current all scale with it.

**Clock and reset.** rst_n is an asynchronous reset. Its release must meet the registers' recovery and removal times against clk, as the flow's constraints assume. The search starts on the first rising clock edge with rst_n high, holds out at vcm for the first cycle of each bit, integrates for two and a half cycles and strobes the latch on the falling edge in the fourth. `run` and `settle` rise on edge 21, `done` on edge 22. Asserting rst_n again at any time returns every control to its safe state and starts a new search after release. The strobe is the AND of a register and the inverted clock, so the clock must reach the strobe gate before a new register value does. The stock flow's routed block leaves 0.43 ns of margin there at slow and 0.18 ns at fast, and no timing check of the flow covers it.

**Reading the code.** `code[4:0]` is final after `done` rises and stays until the next reset. Its step is about 0.8 mV at the input at typical, and a larger code moves out down. The search ends within half a step of zero offset plus the latch's resolution, because one extra DAC unit moves every decision by half a step while run is low.

**Output DC.** The DC error in the table is read at the operating point of normal mode with the code that the search chose, which is the level that a DC-coupled next stage sees. It is the search's residual (read in the settle state, where out - vcm is the OTA's offset at that code) plus what the currents into xp and xm do through the pseudo-resistors. Right after the search the switches' charge adds to it and relaxes with the pseudo-resistors' time constants, so the output 1, 10 and 100 ms into normal mode has a row of its own.

**Electrode steps.** A 20 mV differential step on the electrodes drives out to the rail. It comes back with R Cf of the feedback pseudo-resistor (0.45 s at fast to 1.0 s at slow), and a tail of about (1 - R_f/R_in) times the step on xp decays with the much slower xp pole, so a mismatch between the two pseudo-resistors shows as a slow millivolt offset after the step.

**Signal.** At full gain out stays within vcm +- 0.1 V for 2 mV peak-to-peak at the input, and the headroom run at slow keeps every OTA device in saturation over that range at codes 0, 16 and 31 (`make headroom`, `doc/runs/headroom.txt`). A continuous tone moves the output's DC in the feedback block's own bench by the figure in the table, without mismatch and with xm and out on vcm. With the search's residual on xm and out, or with a mismatch draw, that bench reads up to 0.64 mV, above the 0.5 mV that the specification allows (`doc/failures/tap-drive-mismatch.md`).

## The model

`orpec_model` takes the electrode voltages, vcm, the controls and the code, and gives out and cmp. In normal mode out = vcm + vos(code) + leakage + the band-passed gain times vinp - vinn, in the settle state out = vcm + vos(code), and during the search out ramps at rate times (vos(code) + search_shift) from vcm after each hold and clips at out_low and out_high. The latch decides at the strobe's rising edge with its own offset. Its parameter file is described in `rtl/README.md`.

The model bench (`benches/model.py`) runs the channel's own search with the logic in d_cosim, normal-mode operating points at the chosen code and the codes on either side, an ac analysis at the chosen code, a sweep of the 32 codes in the settle state with a latch strobe at each, and open-loop ramps near the code where the offset changes sign, all in one ngspice session on one netlist. It extracts vos(code), the leakage term (from the codes beside the chosen one), gain, f_low, f_high, rate, search_shift, the latch offset and the saturation levels, runs the model's search in Icarus, and compares the model's normal-mode output after its search with the channel's normal-mode operating point at its own code. A ten-second ECG-like record through the model, after its search, is in `doc/runs/ecg.txt` (`make ecg`). That record ran on the round test values of `tests/model/typical.params`, not on an extracted set.

## Layout

![core layout](core_layout.png)

The core passes the kit's DRC deck with no error and matches its schematic in LVS (`signoff run signoff/core.toml`, SIGNOFF PASS). The input quad is a 2 x 2 common centroid, the loads and mirrors are interdigitated, and the 48 DAC units sit point-symmetric in an 8 x 6 array inside a ring of dummies. The feedback block, bias and latch are not drawn yet, so their figures above come from their schematics.
