* orpecgamp bias distribution
.subckt bias vdd vss iref ib_tail ib_casc ib_dac ib_fb ib_pr

* reference, five 0.1 uA units under a stacked cascode diode
XR1 nb nb vss vss sg13_lv_nmos w=1u l=4u      $ unit of 0.1 uA, long for matching
XR2 nb nb vss vss sg13_lv_nmos w=1u l=4u
XR3 nb nb vss vss sg13_lv_nmos w=1u l=4u
XR4 nb nb vss vss sg13_lv_nmos w=1u l=4u
XR5 nb nb vss vss sg13_lv_nmos w=1u l=4u
XRC iref iref nb vss sg13_lv_nmos w=5u l=1u     $ iref sits near 0.7 V, inside the bench source's range

* ib_tail, 0.5 uA
XT1 st nb vss vss sg13_lv_nmos w=1u l=4u
XT2 st nb vss vss sg13_lv_nmos w=1u l=4u
XT3 st nb vss vss sg13_lv_nmos w=1u l=4u
XT4 st nb vss vss sg13_lv_nmos w=1u l=4u
XT5 st nb vss vss sg13_lv_nmos w=1u l=4u
XTC ib_tail iref st vss sg13_lv_nmos w=5u l=1u

* ib_casc, 0.3 uA
XC1 sc nb vss vss sg13_lv_nmos w=1u l=4u
XC2 sc nb vss vss sg13_lv_nmos w=1u l=4u
XC3 sc nb vss vss sg13_lv_nmos w=1u l=4u
XCC ib_casc iref sc vss sg13_lv_nmos w=3u l=1u

* ib_dac, 0.2 uA
XD1 sd nb vss vss sg13_lv_nmos w=1u l=4u
XD2 sd nb vss vss sg13_lv_nmos w=1u l=4u
XDC ib_dac iref sd vss sg13_lv_nmos w=2u l=1u

* ib_fb, 0.1 uA for the tap follower
XF1 sf nb vss vss sg13_lv_nmos w=1u l=4u
XFC ib_fb iref sf vss sg13_lv_nmos w=1u l=1u

* ib_pr, a few pA for the pseudo-resistors' replica, in three steps of weak inversion
* Thick-oxide devices below the first step, since a thin-oxide one leaks more than the
* current it carries at ff 70 C.
XP1 pr1 nb vss vss sg13_lv_nmos w=0.3u l=4u      $ about 30 nA
XP2 pr1 pr1 vdd vdd sg13_hv_pmos w=60u l=12u
XP3 pr3 pr1 vdd vdd sg13_hv_pmos w=0.3u l=12u    $ a 200th
XP4 pr3 pr3 vss vss sg13_hv_nmos w=30u l=6u
XP5 ib_pr pr3 vss vss sg13_hv_nmos w=0.3u l=6u   $ a hundredth again
.ends bias
