# Supply current read 44 uA

The supply bench read 44 uA where the blocks add to under 8 uA. The latch drew 36 uA: its NAND SR latch sat at the metastable point of the operating point, with both outputs at 0.59 V. A `.nodeset` on the latch node is lost once the operating point needs gmin or source stepping, which it does on the teraohm nodes.

Fix: the small-signal benches strobe the latch once, 10 us into their transient, as the search does before normal mode. The supply bench then reads 7.6 uA at typical.
