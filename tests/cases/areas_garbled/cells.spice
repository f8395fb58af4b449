.subckt broken a y vdd vss
xn y a vss vss sg13_lv_nmos w=two l=0.13u
.ends broken
