vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vctl vctrl_src 0 {vdd}
rctl vctrl_src vctrl 1k

* reference through 50 ohm, 40 ps edges
vref ref_src 0 pulse(0 {vdd} 100p 40p 40p 440p 960p)
rref ref_src ref 50

xrx ref en lin_p lin_n vdd 0 ref_receiver
xctl vctrl en nbias vcn vcp vdd 0 delay_control

* fixed leg of the delay control from the bias mirror, as in the dll
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
xbias ibias en nbias vdd 0 bias

xline lin_p lin_n vcn vcp p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd 0 delay_line

* each tap buffer with the loads it has in the macro
.subckt tap_load tap vdd vss
xbuf tap vss eck tck vdd vss tap_buffer
xec1 vss eck vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xec2 vss eck vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xckn vss tck vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xckp vdd tck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
cwire_e eck vss 4f
cwire_t tck vss 4f
.ends tap_load

* tap buffers on both rails and on the line input
xtap_p0 p0 vdd 0 tap_load
xtap_n0 n0 vdd 0 tap_load
xtap_p1 p1 vdd 0 tap_load
xtap_n1 n1 vdd 0 tap_load
xtap_p2 p2 vdd 0 tap_load
xtap_n2 n2 vdd 0 tap_load
xtap_p3 p3 vdd 0 tap_load
xtap_n3 n3 vdd 0 tap_load
xtap_p4 p4 vdd 0 tap_load
xtap_n4 n4 vdd 0 tap_load
xtap_p5 p5 vdd 0 tap_load
xtap_n5 n5 vdd 0 tap_load
xtap_p6 p6 vdd 0 tap_load
xtap_n6 n6 vdd 0 tap_load
xtap_p7 p7 vdd 0 tap_load
xtap_n7 n7 vdd 0 tap_load
xtap_p8 p8 vdd 0 tap_load
xtap_n8 n8 vdd 0 tap_load
xtap_p9 p9 vdd 0 tap_load
xtap_n9 n9 vdd 0 tap_load
xtap_p10 p10 vdd 0 tap_load
xtap_n10 n10 vdd 0 tap_load
xtap_p11 p11 vdd 0 tap_load
xtap_n11 n11 vdd 0 tap_load
xtap_p12 p12 vdd 0 tap_load
xtap_n12 n12 vdd 0 tap_load
xtap_p13 p13 vdd 0 tap_load
xtap_n13 n13 vdd 0 tap_load
xtap_p14 p14 vdd 0 tap_load
xtap_n14 n14 vdd 0 tap_load
xtap_p15 p15 vdd 0 tap_load
xtap_n15 n15 vdd 0 tap_load
xtap_p16 p16 vdd 0 tap_load
xtap_n16 n16 vdd 0 tap_load
xtap_in lin_p vdd 0 tap_load
xtap_in_dummy lin_n vdd 0 tap_load

.option method=gear reltol=1e-4
