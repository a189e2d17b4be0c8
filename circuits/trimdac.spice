* orpecgamp 5-bit steered trim DAC
.subckt trimdac vdd vss ib_dac run c0 c1 c2 c3 c4 trim_l trim_r

* reference diode, 16 units share ib_dac = 0.2 uA, so Iu = 12.5 nA
* A step of 2 Iu is 0.8 mV at the input (typical). Long L keeps the mid-code step
* (16 units against 15) within 0.25 LSB.
XD1 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD2 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD3 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD4 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD5 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD6 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD7 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD8 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD9 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD10 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD11 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD12 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD13 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD14 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD15 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XD16 ib_dac ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u

* bit 0, one unit
XU0a d0 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u

* bit 1, two units
XU1a d1 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU1b d1 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u

* bit 2, four units
XU2a d2 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU2b d2 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU2c d2 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU2d d2 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u

* bit 3, eight units
XU3a d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU3b d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU3c d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU3d d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU3e d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU3f d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU3g d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU3h d3 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u

* bit 4, sixteen units
XU4a d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4b d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4c d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4d d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4e d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4f d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4g d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4h d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4i d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4j d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4k d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4l d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4m d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4n d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4o d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XU4p d4 ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u

* half-step unit
* While run is low one more Iu goes to the left load, which moves every decision of the
* search by half a step, so the search ends within half a step of zero offset. In the settle
* and normal states the unit is dumped to vss, which keeps it in saturation.
XUHa dh ib_dac vdd vdd sg13_lv_pmos w=1.5u l=12u
XSH trim_l run dh vdd sg13_lv_pmos w=1u l=0.5u     $ as the bit switches
XDH dh run vss vss sg13_lv_nmos w=0.3u l=0.5u      $ conducts 12.5 nA with Vds near 0

* steering, a set bit sends its current to the right load (out moves down)
XSR0 trim_r cb0 d0 vdd sg13_lv_pmos w=1u l=0.5u    $ small, the source sits above either load
XSL0 trim_l ct0 d0 vdd sg13_lv_pmos w=1u l=0.5u
XSR1 trim_r cb1 d1 vdd sg13_lv_pmos w=1u l=0.5u
XSL1 trim_l ct1 d1 vdd sg13_lv_pmos w=1u l=0.5u
XSR2 trim_r cb2 d2 vdd sg13_lv_pmos w=1u l=0.5u
XSL2 trim_l ct2 d2 vdd sg13_lv_pmos w=1u l=0.5u
XSR3 trim_r cb3 d3 vdd sg13_lv_pmos w=1u l=0.5u
XSL3 trim_l ct3 d3 vdd sg13_lv_pmos w=1u l=0.5u
XSR4 trim_r cb4 d4 vdd sg13_lv_pmos w=1u l=0.5u
XSL4 trim_l ct4 d4 vdd sg13_lv_pmos w=1u l=0.5u

* code inverters, two a bit
XIN0 cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.5u
XIP0 cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XBN0 ct0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.5u
XBP0 ct0 cb0 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XIN1 cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XIP1 cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XBN1 ct1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.5u
XBP1 ct1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XIN2 cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.5u
XIP2 cb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XBN2 ct2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.5u
XBP2 ct2 cb2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XIN3 cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.5u
XIP3 cb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XBN3 ct3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.5u
XBP3 ct3 cb3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XIN4 cb4 c4 vss vss sg13_lv_nmos w=0.3u l=0.5u
XIP4 cb4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XBN4 ct4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.5u
XBP4 ct4 cb4 vdd vdd sg13_lv_pmos w=0.6u l=0.5u
.ends trimdac
