.subckt ref_receiver ref en lin_p lin_n vdd vss

* nand with en
xnp1 ref_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xnp2 ref_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn1 ref_b ref mid vss sg13_lv_nmos w=1u l=0.13u
xnn2 mid en vss vss sg13_lv_nmos w=1u l=0.13u

* true rail
xip lin_p ref_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xin lin_p ref_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* complement rail through an always-on transmission gate, so both rails see one gate delay
xtp lin_n vss ref_b vdd sg13_lv_pmos w=1u l=0.13u
xtn lin_n vdd ref_b vss sg13_lv_nmos w=0.5u l=0.13u

* wiring to stage 0, about 10 um of metal2
cwire_p lin_p vss 2f
cwire_n lin_n vss 2f
.ends ref_receiver
