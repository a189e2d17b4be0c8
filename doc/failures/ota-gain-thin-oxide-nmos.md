# OTA gain with thin-oxide NMOS loads

The first OTA used sg13_lv_nmos for the loads T2 and T4, the mirrors T6 and T8 and the cascodes T6c and T10. Its DC gain was 59 to 64 dB at the three corners, against a 75 dB budget. An operating point showed T10 with gm/gds of about 35 and T8 with about 40, because a thin-oxide NMOS near 0.2 V of Vds has little intrinsic gain in this kit.

Fix: the NMOS side is sg13_hv_nmos, which gave gm/gds of 120 to 170 at the same Vds. The gain became 81 to 84 dB (schematic, open loop with 2 pF, tt, ss and ff). The datasheet lists this as a departure.
