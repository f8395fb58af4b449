.subckt bias ibias en nbias vdd vss

* enable
xe_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xe_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* reference diode, 20 uA from the pin
* the enable switch sits in the diode's source, where it gets the full gate drive, so the
* pin stays one diode drop above vss at every corner
xdiode ibias ibias foot vss sg13_lv_nmos w=2u l=1u $ unit mirror device, long for output resistance
xsw foot en vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ about 2 mV at 20 uA, under 1 % on the mirrors

* mirror gate
* nmos pass device alone, because a disabled pin is clamped above vdd and would turn a pmos on
xpass ibias en nbias vss sg13_lv_nmos w=2u l=0.13u $ gate node only, sized for settling
xoff nbias en_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds every mirror off while disabled

* wiring
cw_nbias nbias vss 10f $ 50 um of metal2 to the pump and buffer
.ends bias
