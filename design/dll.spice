.subckt dll ref en arm preset ibias gate_b vctrl ckin tck0 tck1 tck8 tck14 tck16 t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd vss

* line and its control
xreceiver ref en lin_p lin_n vdd vss ref_receiver
xline lin_p lin_n vcn vcp p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd vss delay_line
xcontrol vctrl en vcn vcp vdd vss delay_control

* loop
xbias ibias en nbias vdd vss bias
xpfd tck0 tck16 tck8 arm up up_b dn dn_b vdd vss pfd
xpump up up_b dn dn_b preset en nbias vctrl vdd vss charge_pump

* tap buffers on the line input, ckin for the lock detector
xbuf_in_p lin_p vss ein_p ckin vdd vss tap_buffer
xbuf_in_n lin_n vss ein_n ckin_n vdd vss tap_buffer

* tap buffers, p rail
xbuf_p0 p0 vss ep0 tck0 vdd vss tap_buffer
xbuf_p1 p1 gate_b t1 tck1 vdd vss tap_buffer
xbuf_p2 p2 gate_b t2 kp2 vdd vss tap_buffer
xbuf_p3 p3 vss ep3 kp3 vdd vss tap_buffer
xbuf_p4 p4 gate_b t4 kp4 vdd vss tap_buffer
xbuf_p5 p5 vss ep5 kp5 vdd vss tap_buffer
xbuf_p6 p6 gate_b t6 kp6 vdd vss tap_buffer
xbuf_p7 p7 vss ep7 kp7 vdd vss tap_buffer
xbuf_p8 p8 gate_b t8 tck8 vdd vss tap_buffer
xbuf_p9 p9 vss ep9 kp9 vdd vss tap_buffer
xbuf_p10 p10 gate_b t10 kp10 vdd vss tap_buffer
xbuf_p11 p11 vss ep11 kp11 vdd vss tap_buffer
xbuf_p12 p12 gate_b t12 kp12 vdd vss tap_buffer
xbuf_p13 p13 vss ep13 kp13 vdd vss tap_buffer
xbuf_p14 p14 gate_b t14 tck14 vdd vss tap_buffer
xbuf_p15 p15 vss ep15 kp15 vdd vss tap_buffer
xbuf_p16 p16 vss ep16 tck16 vdd vss tap_buffer

* tap buffers, n rail
xbuf_n0 n0 vss en0 kn0 vdd vss tap_buffer
xbuf_n1 n1 vss en1 kn1 vdd vss tap_buffer
xbuf_n2 n2 vss c2 kn2 vdd vss tap_buffer
xbuf_n3 n3 vss en3 kn3 vdd vss tap_buffer
xbuf_n4 n4 vss c4 kn4 vdd vss tap_buffer
xbuf_n5 n5 vss en5 kn5 vdd vss tap_buffer
xbuf_n6 n6 vss c6 kn6 vdd vss tap_buffer
xbuf_n7 n7 vss en7 kn7 vdd vss tap_buffer
xbuf_n8 n8 vss c8 kn8 vdd vss tap_buffer
xbuf_n9 n9 vss en9 kn9 vdd vss tap_buffer
xbuf_n10 n10 vss c10 kn10 vdd vss tap_buffer
xbuf_n11 n11 vss en11 kn11 vdd vss tap_buffer
xbuf_n12 n12 vss c12 kn12 vdd vss tap_buffer
xbuf_n13 n13 vss en13 kn13 vdd vss tap_buffer
xbuf_n14 n14 vss c14 kn14 vdd vss tap_buffer
xbuf_n15 n15 vss c15 kn15 vdd vss tap_buffer
xbuf_n16 n16 vss en16 kn16 vdd vss tap_buffer

* dummy loads on unused ec copies, two edge-combiner gates each
xdummy_ein_p vss ein_p vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ein_n vss ein_n vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep0 vss ep0 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep3 vss ep3 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep5 vss ep5 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep7 vss ep7 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep9 vss ep9 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep11 vss ep11 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep13 vss ep13 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep15 vss ep15 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_ep16 vss ep16 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en0 vss en0 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en1 vss en1 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en3 vss en3 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en5 vss en5 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en7 vss en7 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en9 vss en9 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en11 vss en11 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en13 vss en13 vss vss sg13_lv_nmos w=4u l=0.13u ng=4
xdummy_en16 vss en16 vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* dummy loads on unused clock copies, one flop input each
xdummy_ckin_n_n vss ckin_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_ckin_n_p vdd ckin_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp2_n vss kp2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp2_p vdd kp2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp3_n vss kp3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp3_p vdd kp3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp4_n vss kp4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp4_p vdd kp4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp5_n vss kp5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp5_p vdd kp5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp6_n vss kp6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp6_p vdd kp6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp7_n vss kp7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp7_p vdd kp7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp9_n vss kp9 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp9_p vdd kp9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp10_n vss kp10 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp10_p vdd kp10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp11_n vss kp11 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp11_p vdd kp11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp12_n vss kp12 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp12_p vdd kp12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp13_n vss kp13 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp13_p vdd kp13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kp15_n vss kp15 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kp15_p vdd kp15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn0_n vss kn0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn0_p vdd kn0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn1_n vss kn1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn1_p vdd kn1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn2_n vss kn2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn2_p vdd kn2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn3_n vss kn3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn3_p vdd kn3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn4_n vss kn4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn4_p vdd kn4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn5_n vss kn5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn5_p vdd kn5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn6_n vss kn6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn6_p vdd kn6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn7_n vss kn7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn7_p vdd kn7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn8_n vss kn8 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn8_p vdd kn8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn9_n vss kn9 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn9_p vdd kn9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn10_n vss kn10 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn10_p vdd kn10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn11_n vss kn11 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn11_p vdd kn11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn12_n vss kn12 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn12_p vdd kn12 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn13_n vss kn13 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn13_p vdd kn13 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn14_n vss kn14 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn14_p vdd kn14 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn15_n vss kn15 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn15_p vdd kn15 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xdummy_kn16_n vss kn16 vss vss sg13_lv_nmos w=0.6u l=0.13u
xdummy_kn16_p vdd kn16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends dll
