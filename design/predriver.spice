.subckt predriver in out vdd vss
xmn1 s1 in vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 s1 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmn2 s2 s1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp2 s2 s1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn3 s3 s2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmp3 s3 s2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xmn4 s4 s3 vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xmp4 s4 s3 vdd vdd sg13_lv_pmos w=40u l=0.13u ng=20
xmn5 out s4 vss vss sg13_lv_nmos w=52u l=0.13u ng=26
xmp5 out s4 vdd vdd sg13_lv_pmos w=104u l=0.13u ng=52
.ends
