# Devices with gate contacts on one side

The kit's Magic generator centres the whole cell on its origin. A device drawn with gate contacts on one side only (topc 1, botc 0) therefore has its channel 0.095 um off the origin, towards the missing contact row. The first loads row was placed as if the channel sat on the origin, and the Metal1 that ties each dummy's gate to its outer strip left a notch of 0.08 um against the gate contact (M1.b).

Fix: `device` in `layout/core.tcl` moves such a cell back by 0.095 um, so every strip and contact row lies where `strip_x` and `gate_x` put it.
