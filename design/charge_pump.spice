.subckt charge_pump up up_b dn dn_b preset en nbias vctrl vdd vss
xcore up up_b dn dn_b preset en nbias vctrl dummy pbias vdd vss charge_pump_core
xbuffer vctrl dummy dummy en nbias pbias vdd vss charge_pump_buffer
.ends charge_pump

.subckt charge_pump_core up up_b dn dn_b preset en nbias vctrl dummy pbias vdd vss

* pmos mirror reference
xref pbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ two units of the bias diode, 40 uA
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=9.4u l=0.5u ng=4 $ 17 % wider than the source; taps bench at tt gave 955.4 ps with 9.2u and 979.9 ps with 10.4u, so 9.4u trims the static phase error at tt only
xpoff pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ holds the pmos mirror off while disabled

* up source and steering
xsrc source pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 $ matches the diode, icp = 40 uA
xup vctrl up_b source vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ under 30 mV drop at 40 uA
xupd dummy up source vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ matches the up switch

* dn sink and steering
xsink sink nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ two units of the bias diode, icp = 40 uA
xdn vctrl dn sink vss sg13_lv_nmos w=1u l=0.13u ng=2 $ under 30 mV drop at 40 uA
xdnd dummy dn_b sink vss sg13_lv_nmos w=1u l=0.13u ng=2 $ matches the dn switch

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
