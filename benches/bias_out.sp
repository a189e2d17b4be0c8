orpecgamp bias_out: output currents of the bias block into the loads they feed in the channel
* ib_pr is a few pA, so gmin and abstol sit well below it.
.options gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-9

vdd vdd 0 {vdd}
vss vss 0 0

* reference from vdd, as the channel's benches feed it
iref vdd iref 0.5u
riref vdd iref 1g

xdut vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr bias

* ammeters between each output and its load
vtail tail_load ib_tail 0
vcasc casc_load ib_casc 0
vdac dac_load ib_dac 0
vfb fb_load ib_fb 0
vpr pr_load ib_pr 0

* OTA tail diode T11d
xtail tail_load tail_load vdd vdd sg13_lv_pmos w=10u l=2u

* cascode bias diode T17
xcasc casc_load casc_load vdd vdd sg13_lv_pmos w=1u l=20u

* trim DAC reference, 16 diode units
xdac1 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac2 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac3 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac4 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac5 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac6 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac7 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac8 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac9 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac10 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac11 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac12 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac13 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac14 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac15 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u
xdac16 dac_load dac_load vdd vdd sg13_lv_pmos w=1.5u l=12u

* tap follower reference diode
xfb fb_load fb_load vdd vdd sg13_lv_pmos w=1u l=8u

* pseudo-resistor servo input
xpr pr_load pr_load vdd vdd sg13_hv_pmos w=2u l=20u

.control
set num_threads=1
op
let ib_tail_ua = 1e6 * i(vtail)
let ib_casc_ua = 1e6 * i(vcasc)
let ib_dac_ua = 1e6 * i(vdac)
let ib_fb_ua = 1e6 * i(vfb)
let ib_pr_pa = 1e12 * i(vpr)
print ib_tail_ua ib_casc_ua ib_dac_ua ib_fb_ua ib_pr_pa
.endc
.end
