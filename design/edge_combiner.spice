.subckt edge_combiner t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 pu_b pb nb vdd vss

* p branch, 120 ps terms
xmp2a pb t2 sp2a vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp2b sp2a c4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp2c pb c4 sp2c vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp2d sp2c t2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp6a pb t6 sp6a vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp6b sp6a c8 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp6c pb c8 sp6c vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp6d sp6c t6 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp10a pb t10 sp10a vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp10b sp10a c12 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp10c pb c12 sp10c vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp10d sp10c t10 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* p branch, 60 ps term
xmp14a pb t14 sp14a vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp14b sp14a c15 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp14c pb c15 sp14c vss sg13_lv_nmos w=4u l=0.13u ng=2
xmp14d sp14c t14 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* n branch, 60 ps term
xmn1a nb t1 sn1a vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn1b sn1a c2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn1c nb c2 sn1c vss sg13_lv_nmos w=4u l=0.13u ng=2
xmn1d sn1c t1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* n branch, 120 ps terms
xmn4a nb t4 sn4a vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn4b sn4a c6 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn4c nb c6 sn4c vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn4d sn4c t4 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn8a nb t8 sn8a vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn8b sn8a c10 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn8c nb c10 sn8c vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn8d sn8c t8 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn12a nb t12 sn12a vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn12b sn12a c14 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn12c nb c14 sn12c vss sg13_lv_nmos w=3u l=0.13u ng=2
xmn12d sn12c t12 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* pull-ups and keepers
xmpup pb pu_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmpun nb pu_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmkp pb vss vdd vdd sg13_lv_pmos w=0.3u l=1u
xmkn nb vss vdd vdd sg13_lv_pmos w=0.3u l=1u

* wiring, about 40 um of metal2 per node at 0.2 fF/um
cwp pb vss 8f
cwn nb vss 8f
.ends
