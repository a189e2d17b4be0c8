# PMOS mirror drawn at half its width

The first PMOS mirror was one row of four two-finger units (T5 T7 T7 T5) with 19.5 um fingers, which gives each device four fingers and 78 um. LVS reported T5 and T7 at 78 um against the schematic's 156 um. One row at 39 um fingers would have the right width, but the middle of such a row lies about 20.7 um from a tap rail on either side, beyond LU.a's 20 um.

Fix: two rows of 19.5 um fingers, T5 T7 T7 T5 over T7 T5 T5 T7, each row with its own tap rail. The pair keeps a common centroid and every finger has the same orientation.
