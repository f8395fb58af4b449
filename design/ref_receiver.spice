.subckt ref_receiver ref en lin_p lin_n vdd vss

* nand with en
xnp1 ref_b ref vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives both rail paths
xnp2 ref_b en vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives both rail paths
xnn1 ref_b ref mid vss sg13_lv_nmos w=2u l=0.13u ng=2 $ two-high stack
xnn2 mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ two-high stack

* true rail, an inverter and an always-on transmission gate
* the gate stands in for the second inverter of the complement rail, so both rails
* leave ref_b through two elements and reach stage 0 within a few ps of each other
xap a1 ref_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives stage 0 through the gate
xan a1 ref_b vss vss sg13_lv_nmos w=2u l=0.13u $ drives stage 0 through the gate
xtp lin_p vss a1 vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ width set for equal rail timing
xtn lin_p vdd a1 vss sg13_lv_nmos w=2u l=0.13u $ width set for equal rail timing

* complement rail, two inverters
xbp b1 ref_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ width set for equal rail timing
xbn b1 ref_b vss vss sg13_lv_nmos w=0.75u l=0.13u $ width set for equal rail timing
xcp lin_n b1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ stage 0 input and one tap buffer
xcn lin_n b1 vss vss sg13_lv_nmos w=1.5u l=0.13u $ stage 0 input and one tap buffer

* rail keepers, 0.15 of the drivers
xkp1 lin_p lin_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ 0.15 of the driver
xkn1 lin_p lin_n vss vss sg13_lv_nmos w=0.22u l=0.13u $ 0.15 of the driver
xkp2 lin_n lin_p vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ 0.15 of the driver
xkn2 lin_n lin_p vss vss sg13_lv_nmos w=0.22u l=0.13u $ 0.15 of the driver

* wiring to stage 0, about 10 um of metal2
cwire_p lin_p vss 2f
cwire_n lin_n vss 2f
.ends ref_receiver
