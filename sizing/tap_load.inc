.subckt tap_load tap vdd vss
* tap buffer with the loads it has in the macro
xbuf tap vss eck tck vdd vss tap_buffer
xec1 vss eck vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xec2 vss eck vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xckn vss tck vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xckp vdd tck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
cwire_e eck vss 4f
cwire_t tck vss 4f
cwire_tap tap vss 2f
.ends tap_load
