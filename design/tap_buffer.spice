.subckt tap_buffer in gate_b eck tck vdd vss

* input inverter, 1.4 um of gate on the tap against 9.5 um of stage input
xip in_b in vdd vdd sg13_lv_pmos w=0.95u l=0.13u
xin in_b in vss vss sg13_lv_nmos w=0.45u l=0.13u

* clock copy
xcp tck in_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xcn tck in_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* ec copy, held low by gate_b
xep1 mid gate_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xep2 eck in_b mid vdd sg13_lv_pmos w=2u l=0.13u ng=2
xen1 eck in_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xen2 eck gate_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends tap_buffer
