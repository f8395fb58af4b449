.subckt tap_buffer in gate_b eck tck vdd vss

* input inverter
xip in_b in vdd vdd sg13_lv_pmos w=1.3u l=0.13u $ 1.9 um of gate against 14.7 um of stage input, 0.13
xin in_b in vss vss sg13_lv_nmos w=0.6u l=0.13u $ same ratio as the stage inverter

* clock copy
xcp tck in_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ up to 10 um of flop gate (ck14) and 4 fF of wire
xcn tck in_b vss vss sg13_lv_nmos w=1.2u l=0.13u $ up to 10 um of flop gate (ck14) and 4 fF of wire

* ec copy, held low while gate_b is high
* the gate sits right after the input inverter, where gate_b meets the tap edge one stage in,
* and the two inverters after it only restore the edge for the combiner load
xgp1 gmid gate_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ nor2, two-high stack
xgp2 e1 in_b gmid vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ nor2, two-high stack
xgn1 e1 in_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor2
xgn2 e1 gate_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor2
xmp e1_b e1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 $ fanout about 3
xmn e1_b e1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 $ fanout about 3
xop eck e1_b vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 $ two 10u stack gates (26 fF) and 4 fF, 25 to 33 ps edges at tt
xon eck e1_b vss vss sg13_lv_nmos w=5.2u l=0.13u ng=2 $ two 10u stack gates (26 fF) and 4 fF, 25 to 33 ps edges at tt
.ends tap_buffer
