* orpecgamp cascode OTA (Krummenacher, as in Vittoz III.B)
.subckt ota vdd vss inp inm out ib_tail ib_casc trim_l trim_r

* tail, five copies of the ib_tail diode for I0 = 2.5 uA
XT11d ib_tail ib_tail vdd vdd sg13_lv_pmos w=10u l=2u ng=1   $ wide for a 0.1 V Vdsat at 1.08 V
XT11a tail ib_tail vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XT11b tail ib_tail vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XT11c tail ib_tail vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XT11e tail ib_tail vdd vdd sg13_lv_pmos w=10u l=2u ng=1
XT11f tail ib_tail vdd vdd sg13_lv_pmos w=10u l=2u ng=1

* input quad, cross-coupled in layout, well on the tail
* Thick oxide has no gate current on the teraohm inputs. L = 1 um keeps Vsg at 0.59 V
* at slow, 0 C, which leaves the tail 0.1 V at 1.08 V with vcm = 0.38 V.
XT1a trim_l inm tail tail sg13_hv_pmos w=400u l=1u ng=16    $ 800 um2 a side for 1/f noise
XT3a trim_r inp tail tail sg13_hv_pmos w=400u l=1u ng=16
XT3b trim_r inp tail tail sg13_hv_pmos w=400u l=1u ng=16
XT1b trim_l inm tail tail sg13_hv_pmos w=400u l=1u ng=16

* loads T2 T4, the trim current enters here
* Thick-oxide NMOS: the thin-oxide device gave gm/gds near 40 at 0.2 V, which held the
* DC gain near 60 dB. W/L = 5 keeps T8 near weak inversion for a 0.13 V Vdsat.
XT2 trim_l trim_l vss vss sg13_hv_nmos w=105u l=21u ng=7   $ 2200 um2 for 1/f noise and offset
XT4 trim_r trim_r vss vss sg13_hv_nmos w=105u l=21u ng=7   $ as T2

* mirrors of ratio A = 1
XT6 n6 trim_l vss vss sg13_hv_nmos w=105u l=21u ng=7       $ as T2
XT8 n8 trim_r vss vss sg13_hv_nmos w=105u l=21u ng=7       $ as T2

* NMOS cascodes, T6c keeps T6 at the Vds of T8
XT6c p5c ncas n6 vss sg13_hv_nmos w=20u l=2u ng=2           $ gm/gds above 100 at 0.2 V
XT10 out ncas n8 vss sg13_hv_nmos w=20u l=2u ng=2           $ as T6c

* PMOS mirror, T5 gate from the cascode drain so T5 and T7 see the same Vsd
XT5 n5 p5c vdd vdd sg13_hv_pmos w=156u l=10.4u ng=12    $ thick oxide, W/L = 15 keeps Vsg at 0.78 V at slow
XT5c p5c ib_casc n5 vdd sg13_lv_pmos w=10u l=1u ng=1
XT7 n7 p5c vdd vdd sg13_hv_pmos w=156u l=10.4u ng=12    $ as T5
XT9 out ib_casc n7 vdd sg13_lv_pmos w=10u l=1u ng=1         $ as T5c

* cascode bias
* Long narrow diodes run at a higher current density than the cascodes. At slow T8 sits
* 36 to 39 mV above Vdsat and the thick-oxide T7 about 0.16 V.
XT17 ib_casc ib_casc vdd vdd sg13_lv_pmos w=1u l=20u ng=1    $ 0.3 uA, 1 um wide to leave the bias block's ib_casc output headroom at slow
XT12 ncas ib_casc vdd vdd sg13_lv_pmos w=1u l=20u ng=1       $ copy of ib_casc for the NMOS side
XT15 ncas ncas vss vss sg13_hv_nmos w=0.5u l=4.5u ng=1       $ thick oxide, tracks T10
.ends ota
