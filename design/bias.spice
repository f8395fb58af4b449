.subckt bias ibias en nbias vdd vss

* enable
xe_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xe_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* reference diode, 20 uA from the pin
xsw ibias en nbias vss sg13_lv_nmos w=2u l=0.13u $ series switch, opens the pin while disabled, about 20 mV drop
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u $ unit mirror device, long for output resistance
xoff nbias en_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds every mirror off while disabled

* wiring
cw_nbias nbias vss 10f $ 50 um of metal2 to the pump and buffer
.ends bias
