# ib_casc short at the slow corner

The ib_casc output feeds the OTA's cascode bias diode T17 (sg13_lv_pmos, 0.5/20 um). At slow (ss, 1.08 V, 0 C) that diode needs a source-gate voltage near 0.87 V, so ib_casc sits at 0.21 V. The output cascode XCC is then in triode with about 6 mV across it, and the three mirror units XC1 to XC3 see 0.21 V of drain voltage against the 0.29 V of the reference diodes. The bias_out bench reads 0.2845 uA on the schematic and on the extracted block, 5.2% under 0.3 uA, against the 5% row. The other three outputs stay within 1.3% at every corner.

The block cannot mend this without new sizes. With T17 at 1/20 um in a scratch run of the bench, ib_casc sat at 0.33 V and read 0.2964 uA at slow (0.7/20 um gave 0.2932 uA). T17 also sets the PMOS cascode gates and T12 copies it, so the choice belongs to the OTA, and the row stays open until it is made.
