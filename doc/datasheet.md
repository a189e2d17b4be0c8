# orpecgamp: single-lead ECG input channel, IHP SG13G2

orpecgamp amplifies one ECG lead by 100 (40 dB) from two electrodes into a 2 pF load, with a band from 0.16 to 0.35 Hz up to about 20 kHz and 3.9 uVrms of input noise from 1 Hz to 500 Hz at typical. A capacitive-feedback amplifier is built around Krummenacher's single-stage cascode OTA, and the OTA's offset is trimmed at every power-up. The search logic `orpec_trim` runs a 5-bit successive approximation in 20 cycles of a 32.768 kHz clock, using the OTA open loop as the preamplifier of a StrongARM latch, and then hands the channel over to normal mode already at its DC point. The channel draws 8.2 uA from 1.2 V at typical. Its core (OTA and trim DAC), feedback block, bias and latch are drawn and measure 43170, 201372, 3444 and 258 um2.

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

Cin is 20 pF and Cf 200 fF on each side, so the gain is Cin/Cf. The pseudo-resistors (PR) are four thick-oxide NMOS elements in series, each in its own isolated p-well, and they set the high-pass corner with Cf. Their conductance is set by a replica servo from a few pA of the bias block, so the feedback one reads 2.5 to 4.5 TOhm over the corners. On the feedback side each element's well sits on its own tap of a string that a follower of fb drives, and on the xp side on vcm. Each inner node of a chain sits on 0.5 pF to the string's point at its own fraction of the swing (vcm on the xp side), so above about 0.5 Hz matched capacitors divide the swing along the chain. Every gate sits a shifter's drop above its well. The switches S_p and S_m hold xp and xm at vcm through the search and preset them at its end.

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

Min and max are over the slow, typical and fast corners, and over the seeds where a row has any. Typ is the typical corner without mismatch, or the worst seed where only seeds run. The channel ran with the drawn core, bias and latch extracted by Magic (capacitance only) and the feedback block's schematic, in the clean-clone CI run of commit cee4529 (`signoff run signoff/orpecgamp.toml`), unless the row says otherwise.

| parameter | conditions | min | typ | max | unit | limit |
|---|---|---|---|---|---|---|
| mid-band gain | 10 Hz | 39.94 | 39.97 | 39.97 | dB | 39 to 40.5 |
| low -3 dB corner | | 0.16 | 0.26 | 0.35 | Hz | 0.1 to 1 |
| high -3 dB corner | | 19.4 | 21.8 | 22.8 | kHz | at least 1 |
| input noise | 1 Hz to 500 Hz, sources included | 3.58 | 3.86 | 4.34 | uVrms | at most 5 |
| THD | 2 mV pp at 10 Hz | 0.065 | 0.11 | 0.29 | % | at most 1 |
| supply current | 1.2 V, 27 C, from a transient | | 8.16 | | uA | at most 12 |
| CMRR | 50 Hz, 5 seeds at typical | 88.9 | | 101.0 | dB | at least 70 (stretch row) |
| output DC error after trim | normal mode at the search's code, 5 seeds a corner | 0.017 | 0.40 | 0.55 | mV | at most 1.5 |
| search residual | settle state, nominal and 5 seeds a corner | | 0.39 | 0.46 | mV | |
| output 1, 10 and 100 ms after the search | 5 seeds a corner, noiseless transient. The noise that S_p and S_m hold as they open is not included and fails the limit. | 0.055 | 0.61 | 0.98 | mV | at most 1.5 |
| input offset left by the best code | 8 seeds a corner | 0.014 | | 0.40 | mV | at most 1.0 |
| input offset before trim | code 16, 5 seeds a corner | 0.014 | 0.70 | 0.77 | mV | reported |
| gain after the channel's own search | logic in d_cosim | 39.91 | 39.96 | 39.97 | dB | 39 to 40.5 |
| cycles from reset release to the final code | | 20 | 20 | 20 | cycles | exactly 20 |
| phase margin, normal mode | 2 pF load | 85.6 | 85.6 | 85.8 | deg | at least 60 |
| phase margin, settle follower | | 65.6 | 71.4 | 72.7 | deg | at least 60 |
| return after a 20 mV differential electrode step | within 1.5 mV, 3 seeds a corner | 2.2 | 4.9 | 8.6 | s | at most 10 |
| latch decisions at +-1 mV | input common mode 0.25 to 0.5 V and after a rail | 0 | 0 | 0 | errors | none |
| feedback pseudo-resistor | small signal, out at vcm | 2.50 | 3.14 | 4.49 | TOhm | |
| pseudo-resistor over off-switch conductance | | 21.8 | 69.7 | 94.9 | x | at least 10 |
| untrimmed leakage error at out | fast, 8 seeds | 0.0003 | | 0.018 | mV | at most 0.2 |
| DC shift under a continuous 2 mV pp tone, feedback block alone | worst of 10 Hz and 100 Hz, 2 seeds, xm and out at -0.8 and +0.8 mV | 0.009 | 0.039 | 0.040 | mV | at most 0.5 |
| DC shift of the closed channel under the same tone | 100 Hz, no mismatch, 12.5 us step, fast after 3.5 s and slow after 5 s | 0.12 | | 0.14 | mV | at most 0.5 (recorded run, `make rectify-long`, schematic feedback block, bias and latch) |
| model against transistors | normal-mode output after trim, 3 seeds a corner | 0.001 | | 0.110 | mV | at most 0.5 |
| search logic, self-checking bench | 1032 cases | | 0 | | failures | none |
| search logic, unknown outputs after reset | 10 reset points | | 0 | | outputs | none |
| search logic, routing violations | stock OpenROAD flow | | 0 | | | none |
| search logic, worst slack | 5% derate, at the fast and the slow library corner | 0.19 | | 0.46 | ns | at least 0 |

Each drawn block's own row is in Layout below. With the drawn feedback block extracted as well, out read 1.78 mV after the search at fast (over the 1.5 mV) and the CMRR 54 dB, so the channel's figures keep that block's schematic until its layout is mended (`doc/failures/feedback-layout-channel.md`). The crossings of the ranges were last run before the inner-node holds, the wider T17 and the drawn bias and latch (`doc/runs/crossings.txt`), and every row held there.

## Curves

![gain against frequency](plots/gain.png)

![input noise density](plots/noise.png)

![offset against code](plots/trim.png)

![power-up search](plots/startup.png)

![ECG record through the model](plots/ecg.png)

Each plot names its run. `make plots` remakes them from plot decks of their own (`doc/plots/`), all without mismatch. They were made before the inner-node holds and the wider T17 and were not made again, so the noise curve leaves out the holds' share, about 0.25 uVrms at typical (3.62 then, 3.86 now).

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

**Output DC.** The DC error in the table is read at the operating point of normal mode with the code that the search chose, which is the level that a DC-coupled next stage sees. It is the search's residual (read in the settle state, where out - vcm is the OTA's offset at that code) plus what the currents into xp and xm do through the pseudo-resistors. Right after the search the switches' charge adds to it and relaxes with the pseudo-resistors' time constants, so the output 1, 10 and 100 ms into normal mode has a row of its own. That row comes from a noiseless transient. As S_p and S_m open, xp and xm also keep the noise that they held (the kT/C of each node, and on xm the OTA's own noise). It reaches out through the gain as a random offset that fails the 1.5 mV at one sigma and relaxes with the same time constants. The DC error row, read by operating point, does not include it.

**Electrode steps.** A 20 mV differential step on the electrodes drives out to the rail. It comes back with R Cf of the feedback pseudo-resistor (0.45 s at fast to 1.0 s at slow), and a tail of about (1 - R_f/R_in) times the step on xp decays with the much slower xp pole, so a mismatch between the two pseudo-resistors shows as a slow millivolt offset after the step.

**Signal.** At full gain out stays within vcm +- 0.1 V for 2 mV peak-to-peak at the input, and the headroom run at slow keeps every OTA device in saturation over that range at codes 0, 16 and 31 (`make headroom`, `doc/runs/headroom.txt`), though the NMOS cascode T10 keeps only 2.3 mV above Vdsat at code 31 with out at vcm - 0.1 V. A continuous tone moves the output's DC by the figures in the table, with the search's residual on xm and out and with mismatch seeds in the feedback block's own bench, and without mismatch in the closed channel.

## The model

`orpec_model` takes the electrode voltages, vcm, the controls and the code, and gives out and cmp. In normal mode out = vcm + vos(code) + leakage + the band-passed gain times vinp - vinn, in the settle state out = vcm + vos(code), and during the search out ramps at rate times (vos(code) + search_shift) from vcm after each hold and clips at out_low and out_high. The latch decides at the strobe's rising edge with its own offset. Its parameter file is described in `rtl/README.md`.

The model bench (`benches/model.py`) runs the channel's own search with the logic in d_cosim, normal-mode operating points at the chosen code and the codes on either side, an ac analysis at the chosen code, a sweep of the 32 codes in the settle state with a latch strobe at each, and open-loop ramps near the code where the offset changes sign, all in one ngspice session on one netlist. It extracts vos(code), the leakage term (from the codes beside the chosen one), gain, f_low, f_high, rate, search_shift, the latch offset and the saturation levels, runs the model's search in Icarus, and compares the model's normal-mode output after its search with the channel's normal-mode operating point at its own code. A ten-second ECG-like record through the model, after its search, is in `doc/runs/ecg.txt` (`make ecg`). That record ran on the round test values of `tests/model/typical.params`, not on an extracted set.

## Layout

![the channel's blocks side by side: core, feedback block, bias, latch](blocks_layout.png)

| block | area | DRC | LVS | own row, typical / slow / fast |
|---|---|---|---|---|
| core (OTA, trim DAC) | 43170 um2 | clean | match | open-loop DC gain 91.6 / 91.3 / 88.1 dB (at least 75) |
| feedback block | 201372 um2 | clean | netgen match (signoff's LVS cannot read the isolbox) | Cin/Cf 99.15 / 99.20 / 99.09 on xp and 99.82 / 99.84 / 99.80 on xm (99 to 101) |
| bias | 3444 um2 | clean | match | every microampere output within 0.9 / 1.3 / 1.6 % of its value (5 %), ib_pr 2.07 / 1.32 / 2.93 pA |
| latch | 258 um2 | clean | match | no wrong decision at +-1 mV over the input common mode |

Each block is drawn by one Magic script from the kit's device generators and signed off as a leaf on its extracted netlist (capacitance only), in its own configuration (`signoff/core.toml`, `feedback.toml`, `bias.toml`, `latch.toml`). The core's input quad is a 2 x 2 common centroid, the loads and mirrors are interdigitated, and the 48 DAC units sit point-symmetric in an 8 x 6 array inside a ring of dummies. The feedback block's 202 capacitor units lie in one array inside a ring of dummies, the two sides alternating by column about a common centroid with the Cf units in the middle row, and the two pseudo-resistor chains are drawn alike side by side. The bias block's units stand in one interleaved row, and the latch is drawn about its centre line with a common-centroid input pair.

The channel's figures above run with the drawn core, bias and latch extracted and the feedback block's schematic, because with the drawn feedback block out read 1.8 mV 1 ms after the search at fast and the CMRR fell to 54 dB (`doc/failures/feedback-layout-channel.md`). The bottom plates of the capacitor units sit on xp and xm (`doc/failures/feedback-layout-plate-order.md`).
