# Replica servo of the pseudo-resistors

The first cut of the pseudo-resistor of set conductance read 6.1 TOhm at typical against about 2.6 TOhm expected, and 0.04 TOhm at fast. The THD bench then read 0.46 %, 0.74 % and 0.63 % at fast, slow and typical, against 0.29 %, 0.07 % and 0.10 % with the pseudo-resistors of the earlier netlist, and the rectify bench at fast stopped with "not settled at 100hz".

## Causes and fixes

| what was seen | cause | fix |
|---|---|---|
| the replica's drain sat at 4 mV at typical and the servo railed | the sense device was a thin-oxide NMOS, whose leakage at Vgs = 0 (115 pA) was larger than the shifter current it had to set | a thick-oxide sense device (sg13_hv_nmos 0.3/10 um) |
| the elements conducted a different share of the replica's current from corner to corner | the replica was one 25 um wide device against 0.5 um wide elements, so the narrow-width effect set the ratio | the replica is 64 fingers of 0.5 um, the element's own width and length |
| the replica's drain sat at 18 mV at fast and the shifter current at the PMOS mirror's leakage floor | thin-oxide PMOS sources leak about 50 pA at Vsg = 0 at ff 70 C | thick-oxide PMOS sources and diode |
| every element's gate moved 0.17 V peak-to-peak against its tap after 0.13 s of a 10 Hz tone | the servo has two poles near 100 Hz (the replica's gate, about 2 pF on one shifter, and the sources' gates) beside the integrator at the replica's drain, and it oscillated | 0.5 pF on the replica's drain as the dominant pole; 0.2 pF held every corner in a transient |
| each gate moved 4 mV peak-to-peak against its tap at fast under 0.2 V of swing | the thin-oxide cascodes' gate current changed with their drain voltage, which follows the tap | thick-oxide cascodes and cascode diode |

With these the gate follows its tap within 20 to 30 uV peak-to-peak under 0.2 V of swing at 10 Hz at every corner (block probe, schematic), and the THD bench reads 0.28 %, 0.07 % and 0.11 % at fast, slow and typical.
