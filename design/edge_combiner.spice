.subckt edge_combiner t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 pu_b pb1 pb2 nb1 nb2 vdd vss

* each branch is split over two nodes that take alternate terms, so a node carries half the
* drains and has a whole 240 ps to recover between its lobes, and the predriver merges the pair

* p branch, first node (ck2 ck4', ck10 ck12')
* every term doubled with swapped inputs so each tap sees the same load
xmp2a pb1 t2 sp2a vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term, low level near 0.15 V
xmp2b sp2a c4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp2c pb1 c4 sp2c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp2d sp2c t2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp10a pb1 t10 sp10a vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp10b sp10a c12 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp10c pb1 c12 sp10c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp10d sp10c t10 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term

* p branch, second node (ck6 ck8', ck14 ck15')
xmp6a pb2 t6 sp6a vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp6b sp6a c8 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp6c pb2 c8 sp6c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp6d sp6c t6 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmp14a pb2 t14 sp14a vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term, reaches the same depth in half the time
xmp14b sp14a c15 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term
xmp14c pb2 c15 sp14c vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term
xmp14d sp14c t14 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term

* n branch, first node (ck1 ck2', ck8 ck10')
xmn1a nb1 t1 sn1a vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term
xmn1b sn1a c2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term
xmn1c nb1 c2 sn1c vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term
xmn1d sn1c t1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ 60 ps term
xmn8a nb1 t8 sn8a vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn8b sn8a c10 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn8c nb1 c10 sn8c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn8d sn8c t8 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term

* n branch, second node (ck4 ck6', ck12 ck14')
xmn4a nb2 t4 sn4a vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn4b sn4a c6 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn4c nb2 c6 sn4c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn4d sn4c t4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn12a nb2 t12 sn12a vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn12b sn12a c14 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn12c nb2 c14 sn12c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term
xmn12d sn12c t12 vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ 120 ps term

* pull-ups and keepers
xmpu1 pb1 pu_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 $ recovers the node within the 240 ps before its next term
xmpu2 pb2 pu_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 $ as pb1
xmpu3 nb1 pu_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 $ weaker, a slow rise widens the 60 ps dip of ck1 ck2'
xmpu5 nb1 c8 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ restores the pull-up while ck8 ck10' ends, off through ck1 ck2'
xmpu4 nb2 pu_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 $ as pb1
xmk1 pb1 vss vdd vdd sg13_lv_pmos w=0.3u l=1u $ idle level only
xmk2 pb2 vss vdd vdd sg13_lv_pmos w=0.3u l=1u $ idle level only
xmk3 nb1 vss vdd vdd sg13_lv_pmos w=0.3u l=1u $ idle level only
xmk4 nb2 vss vdd vdd sg13_lv_pmos w=0.3u l=1u $ idle level only
.ends
