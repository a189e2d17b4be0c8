# ib_casc short at the slow corner

The ib_casc output feeds the OTA's cascode bias diode T17 (sg13_lv_pmos, 0.5/20 um). At slow (ss, 1.08 V, 0 C) that diode needs a source-gate voltage near 0.87 V, so ib_casc sits at 0.21 V. The output cascode XCC is then in triode with about 6 mV across it, and the three mirror units XC1 to XC3 see 0.21 V of drain voltage against the 0.29 V of the reference diodes. The bias_out bench reads 0.2845 uA on the schematic and on the extracted block, 5.2% under 0.3 uA, against the 5% row. The other three outputs stay within 1.3% at every corner.

The block cannot mend this without new sizes. With T17 at 1/20 um in a scratch run of the bench, ib_casc sat at 0.33 V and read 0.2964 uA at slow (0.7/20 um gave 0.2932 uA). T17 also sets the PMOS cascode gates and T12 copies it, so the choice belongs to the OTA, and the row stays open until it is made.

Fix: T17 and T12 are now 1/20 um in the OTA and in the drawn core, and the bias_out bench's load follows T17. The row reads 0.2993, 0.2964 and 0.3019 uA at typical, slow and fast on the extracted block. In the headroom run at slow, ib_casc rose with the wider T17, so T7 lost about 103 mV of margin and T9 gained the same. T12 now copies the larger current into T15, which raised ncas and moved about 12 mV of margin from T10 to T8. The least margin is now T10's 2.3 mV at code 31 with out at vcm - 0.1 V, where it was 14.9 mV.

| device | vds - vdsat before (mV) | after (mV) |
|---|---|---|
| T7 | 258 to 260 | 156 to 157 |
| T8 | 24 to 26 | 36 to 39 |
| T9 | 109 to 332 | 212 to 435 |
| T10 | 15 to 237 | 2.3 to 224 |

The tail and the pair did not move. The core's open-loop gain reads 91.6, 91.3 and 88.1 dB at typical, slow and fast, and the channel's ac bench at typical reads 39.97 dB with f_high at 21.8 kHz. The channel's noise bench was not rerun with the wider diodes.
