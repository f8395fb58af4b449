.subckt charge_pump up up_b dn dn_b preset en nbias vctrl vdd vss
xcore up up_b dn dn_b preset en nbias vctrl dummy pbias vdd vss charge_pump_core
xbuffer vctrl dummy dummy en nbias pbias vdd vss charge_pump_buffer
.ends charge_pump

.subckt charge_pump_core up up_b dn dn_b preset en nbias vctrl dummy pbias vdd vss

* pmos mirror reference
xref pbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ two units of the bias diode, 40 uA
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=9.1u l=0.5u ng=4 $ 14 % wider than the source, which trims the static phase error at tt only; taps bench at tt gave 966 ps with 9.4u
xpoff pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds the pmos mirror off while disabled

* up source and steering
xsrc source pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ matches the diode, icp = 40 uA
xup vctrl up_b source vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ under 30 mV drop at 40 uA
xupd dummy up source vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ matches the up switch

* dn sink and steering
xsink sink nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ two units of the bias diode, icp = 40 uA
xdn vctrl dn sink vss sg13_lv_nmos w=1u l=0.13u ng=2 $ under 30 mV drop at 40 uA
xdnd dummy dn_b sink vss sg13_lv_nmos w=1u l=0.13u ng=2 $ matches the dn switch

* acquisition boost
* while one pulse outlasts the other by more than the dead zone of about 235 ps at tt (170 ps at
* ff_cold, 330 ps at ss_cold) an extra mirror leg of one icp runs for the excess. near lock the
* pulses differ by far less, so the boost switches stay off and the loop gain is the pump's alone.
* a 110 ps dead zone ended the boost too near lock and the line overshot by 43 ps at tt
xdd1_p dd1 dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xdd1_n dd1 dn vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xdd2_p dd2 dd1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u $ long channel, about 80 ps at tt
xdd2_n dd2 dd1 vss vss sg13_lv_nmos w=0.3u l=0.4u $ long channel, about 80 ps at tt
xdd3_p dd3 dd2 vdd vdd sg13_lv_pmos w=0.6u l=0.4u $ long channel, about 80 ps at tt
xdd3_n dd3 dd2 vss vss sg13_lv_nmos w=0.3u l=0.4u $ long channel, about 80 ps at tt
xdd4_p dn_late dd3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xdd4_n dn_late dd3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xud1_p ud1 up vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as the dn chain
xud1_n ud1 up vss vss sg13_lv_nmos w=0.3u l=0.13u $ as the dn chain
xud2_p ud2 ud1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u $ as the dn chain
xud2_n ud2 ud1 vss vss sg13_lv_nmos w=0.3u l=0.4u $ as the dn chain
xud3_p ud3 ud2 vdd vdd sg13_lv_pmos w=0.6u l=0.4u $ as the dn chain
xud3_n ud3 ud2 vss vss sg13_lv_nmos w=0.3u l=0.4u $ as the dn chain
xud4_p up_late ud3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ as the dn chain
xud4_n up_late ud3 vss vss sg13_lv_nmos w=0.3u l=0.13u $ as the dn chain

* at reset up falls two gates before dn, so the dn boost waits for a copy of up_b two gates late,
* which would otherwise open it for a gate delay in every cycle
xub1_p ub1 up_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xub1_n ub1 up_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xub2_p ub2 ub1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xub2_n ub2 ub1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* dn boost gate
xdx1_p dnx_b dn_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand3
xdx2_p dnx_b ub2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand3
xdx3_p dnx_b dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand3
xdx1_n dnx_b dn_late dx vss sg13_lv_nmos w=0.9u l=0.13u $ nand3, three-high stack
xdx2_n dx ub2 dy vss sg13_lv_nmos w=0.9u l=0.13u $ nand3, three-high stack
xdx3_n dy dn vss vss sg13_lv_nmos w=0.9u l=0.13u $ nand3, three-high stack
xbg_p boost_n dnx_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ switch gate
xbg_n boost_n dnx_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ switch gate

* up boost gate, up itself falls first at reset
xux1_p boost_p up_late vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand3, drives the switch gate
xux2_p boost_p dn_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand3
xux3_p boost_p up vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand3
xux1_n boost_p up_late ux vss sg13_lv_nmos w=0.9u l=0.13u $ nand3, three-high stack
xux2_n ux dn_b uy vss sg13_lv_nmos w=0.9u l=0.13u $ nand3, three-high stack
xux3_n uy up vss vss sg13_lv_nmos w=0.9u l=0.13u $ nand3, three-high stack

* boost legs, mirrors switched at the rail, so a switch edge never couples onto vctrl
xbsink vctrl nbias vss_bn vss sg13_lv_nmos w=4u l=1u ng=2 $ two units of the bias diode, one icp
xbsw_n vss_bn boost_n vss vss sg13_lv_nmos w=1u l=0.13u $ switch, under 20 mV at 40 uA
xbsrc vctrl pbias vdd_bp vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ as the up source, one icp
xbsw_p vdd_bp boost_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ switch, under 20 mV at 40 uA

* loop capacitor
xcloop vctrl vss cap_cmim w=11.5u l=11.5u $ 200 fF, sets the loop gain with icp

* preset, on while preset is high or en is low
xe_p en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xe_n en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xo1_p o1 preset vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nor2, two-high stack
xo2_p preset_g en_b o1 vdd sg13_lv_pmos w=1.2u l=0.13u $ nor2, two-high stack
xo1_n preset_g preset vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor2
xo2_n preset_g en_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor2
xpreset vctrl preset_g vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ charges the loop capacitor to vdd within a few ns

* wiring
cw_vctrl vctrl vss 5f $ 25 um of metal2 to the delay control
cw_dummy dummy vss 2f $ 10 um of metal2 to the buffer
.ends charge_pump_core

.subckt charge_pump_buffer inp inn out en nbias pbias vdd vss

* nmos input pair, covers the upper half of the vctrl range
xnt ntail nbias vss vss sg13_lv_nmos w=2u l=1u $ one unit of the bias diode, 20 uA
xna nm inp ntail vss sg13_lv_nmos w=4u l=0.25u ng=2 $ low overdrive for input range
xnb out inn ntail vss sg13_lv_nmos w=4u l=0.25u ng=2 $ low overdrive for input range
xnmd nm nm vdd vdd sg13_lv_pmos w=2u l=0.5u $ mirror load
xnmo out nm vdd vdd sg13_lv_pmos w=2u l=0.5u $ mirror load

* pmos input pair, covers the lower half; bulk on the source to lower the threshold
xpt ptail pbias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 $ half the up source, 20 uA
xpa pm inp ptail ptail sg13_lv_pmos w=8u l=0.25u ng=4 $ low overdrive for input range
xpb out inn ptail ptail sg13_lv_pmos w=8u l=0.25u ng=4 $ low overdrive for input range
xpmd pm pm vss vss sg13_lv_nmos w=1u l=0.5u $ mirror load
xpmo out pm vss vss sg13_lv_nmos w=1u l=0.5u $ mirror load

* compensation on the dummy node
xcomp out vss cap_cmim w=8u l=8u $ about 100 fF, dominant pole for 60 degrees of margin
.ends charge_pump_buffer
