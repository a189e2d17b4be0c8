* StrongARM comparator with PMOS inputs, SR latch and output buffer

.subckt latch vdd vss inp inm strobe cmp

* strobe buffer
XI1P strobe_1 strobe vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; light load on the kOhm source
XI1N strobe_1 strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; light load on the kOhm source
XI2P strobe_2 strobe_1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    ; taper
XI2N strobe_2 strobe_1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; taper
XI3P strobe_b strobe_2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1       ; tail gate and four resets
XI3N strobe_b strobe_2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; tail gate and four resets

* tail and input pair
* We keep the tail weak (about 0.5 uA), so the pair sits near weak inversion with
* little channel charge. That keeps the kickback onto the 2 pF OTA output near
* 1 mV when the decision is taken, and the high integration gain shrinks the
* mismatch of the regenerative pairs.
XMT tail strobe_b vdd vdd sg13_lv_pmos w=0.15u l=5u ng=1            ; weak on purpose, see above
XMP drain_p inp tail vdd sg13_lv_pmos w=2u l=0.5u ng=1             ; 1 um2, pair sigma 3.1 mV
XMM drain_m inm tail vdd sg13_lv_pmos w=2u l=0.5u ng=1             ; 1 um2, pair sigma 3.1 mV

* regenerative pairs
XLPP latch_p latch_m drain_p vdd sg13_lv_pmos w=1u l=0.5u ng=1     ; mismatch divided by pair gain
XLPM latch_m latch_p drain_m vdd sg13_lv_pmos w=1u l=0.5u ng=1     ; mismatch divided by pair gain
XLNP latch_p latch_m vss vss sg13_lv_nmos w=1u l=0.5u ng=1         ; mismatch divided by pair gain
XLNM latch_m latch_p vss vss sg13_lv_nmos w=1u l=0.5u ng=1         ; mismatch divided by pair gain

* reset to vss
XRDP drain_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; light load, clears in ns
XRDM drain_m strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; light load, clears in ns
XRLP latch_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; light load, clears in ns
XRLM latch_m strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; light load, clears in ns

* latch output inverters
XOPP set_b latch_m vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1        ; small, equal loads on both sides
XOPN set_b latch_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; small, equal loads on both sides
XOMP reset_b latch_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1      ; small, equal loads on both sides
XOMN reset_b latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; small, equal loads on both sides

* NAND SR latch
XSAP hold set_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1           ; small NAND2
XSBP hold hold_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          ; small NAND2
XSAN hold set_b stack_s vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; stacked, twice the inverter width
XSBN stack_s hold_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; stacked, twice the inverter width
XRAP hold_b reset_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1       ; small NAND2
XRBP hold_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1          ; small NAND2
XRAN hold_b reset_b stack_r vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; stacked, twice the inverter width
XRBN stack_r hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; stacked, twice the inverter width

* output buffer
XBP cmp hold_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1              ; sub-ns edges into the 10 fF bridge
XBN cmp hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1              ; sub-ns edges into the 10 fF bridge

.ends latch
