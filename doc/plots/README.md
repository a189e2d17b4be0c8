# Datasheet plots

The plots are drawn by `scripts/plots.py` from plot decks of our own (`doc/plots/decks/`) and from the model's ECG run. Each deck builds the channel and its stimulus as its bench does and writes its curve with `wrdata`. The small-signal decks include `benches/normal_mode.inc` and `benches/op_aids.inc`, and the startup deck repeats the startup bench's supply, clock, reset and logic without the tone. The decks sit in a configuration of their own, `doc/plots/plots.toml`, which carries the channel's cells and the specification's corners and judges nothing. `make plots` runs each deck at one corner at a time, then `make ecg`, then the script. With `build/layout/core.gds` in place every channel run uses the extracted core, and each title says which netlist a run used, as read from the output of `signoff sim`.

| plot | shows | made by | netlist |
|---|---|---|---|
| `gain.png` | closed-channel gain against frequency, code 16, at typical, slow and fast | `signoff sim doc/plots/plots.toml plot_ac --corner C` | extracted core |
| `noise.png` | input-referred noise density, 0.1 Hz to 10 kHz, typical | `plot_noise --corner typical` | extracted core |
| `trim.png` | input offset at each of the 32 codes in the settle state, typical | `plot_trim --corner typical` | extracted core |
| `startup.png` | out, the code, strobe and run through the power-up search, typical | `plot_startup --corner typical` | extracted core, logic in d_cosim |
| `ecg.png` | the ten-second ECG record at the input and at the output | `make ecg` | real-number model |
| `../core_layout.png` | the drawn core | `make layout-picture` | layout |

Every channel run is without mismatch. The noise plot comes from `.noise` on the settled, unclocked channel, as the noise row does.

![core layout](../core_layout.png)
