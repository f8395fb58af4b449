.subckt predriver own1_b own2_b other1_b other2_b pol_q out vdd vss

* polarity select
xmsp sel_b pol_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ 18 um of pass-gate gate, settled before the window
xmsn sel_b pol_q vss vss sg13_lv_nmos w=1.5u l=0.13u $ 18 um of pass-gate gate

* position 1 through pass gates, as position 2, so that alternate lobes of a branch see one delay
xmt1n own1_b pol_q m1 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as m2
xmt1p own1_b sel_b m1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ as m2
xmt3n other1_b sel_b m1 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as m2
xmt3p other1_b pol_q m1 vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ as m2
xmn1a p1 m1 vss vss sg13_lv_nmos w=1.5u l=0.13u $ as p2
xmp1a p1 m1 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 $ as p2

* position 2 through pass gates, own node while pol_q is high
* selecting here lets each predriver drive one bank of one output (about 200 fF) instead of both banks of both
xmt2n own2_b pol_q m2 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ about 300 ohm into the first gate
xmt2p own2_b sel_b m2 vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ about 300 ohm into the first gate
xmt4n other2_b sel_b m2 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as m2
xmt4p other2_b pol_q m2 vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ as m2
xmn1b p2 m2 vss vss sg13_lv_nmos w=1.5u l=0.13u $ threshold near 0.55 V
xmp1b p2 m2 vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 $ threshold near 0.55 V

* second gates
xmn2a q1 p1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ fanout 2
xmp2a q1 p1 vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 $ fanout 2
xmn2b q2 p2 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ as q1
xmp2b q2 p2 vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 $ as q1

* merge of the two positions, a nand so that the series pair is nmos
xmn3a s3 q1 s3m vss sg13_lv_nmos w=8u l=0.13u ng=4 $ series pair, twice the inverter width
xmn3b s3m q2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ series pair, twice the inverter width
xmp3a s3 q1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ fanout 2
xmp3b s3 q2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ fanout 2

* two inverters at a taper near 2 into seven bridge segments (about 200 fF)
xmn4 s4 s3 vss vss sg13_lv_nmos w=10u l=0.13u ng=4 $ taper 2
xmp4 s4 s3 vdd vdd sg13_lv_pmos w=21u l=0.13u ng=8 $ taper 2
xmn5 out s4 vss vss sg13_lv_nmos w=20u l=0.13u ng=8 $ taper 2 into the bridge
xmp5 out s4 vdd vdd sg13_lv_pmos w=42u l=0.13u ng=14 $ taper 2 into the bridge
.ends
