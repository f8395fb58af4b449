.subckt dll ref en arm preset ibias fire_early fire_late vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16 t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd vss

* line and its control
xreceiver ref en lin_p lin_n vdd vss ref_receiver
xline lin_p lin_n vcn vcp p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd vss delay_line
xcontrol vctrl en nbias vcn vcp vdd vss delay_control

* loop
xbias ibias en nbias vdd vss bias
xpfd tck0 tck16 tck8 arm up up_b dn dn_b vdd vss pfd
xpump up up_b dn dn_b preset en nbias vctrl vdd vss charge_pump

* tap buffers on the line input
* unused ec copies are held low like the gated ones outside the window, to save their switching power
* ckin clocks the early and harmonic samplers, so they see the same buffer delay as ck16
xbuf_in_p lin_p vdd ein_p ckin vdd vss tap_buffer
xbuf_in_n lin_n vdd ein_n kin_n vdd vss tap_buffer

* end-term copies
* the 60 ps end terms must leave dips wider than the predrivers' narrowest full-swing dip under
* mismatch, without closing the slots beside them, so each is widened on its free side. a 1.15 um
* input nmos turns t1 on about 25 ps sooner and a weaker output nmos turns c15 off about 13 ps later.
* a stronger nor pull-down turns c2 off about 15 ps sooner, which widens the second slot as much
* the wide end lobes would leave the pulse a doublet near 0.6 GHz, so their neighbours overlap them
* at the bridge. t2 turns on about 18 ps sooner and c14 off about 24 ps later, both on free sides.
* the wider input nmos of t1 and t2 adds 0.55 and 0.3 um to the 14.7 um of stage input on p1 and p2
* the same input inverter drives a buffer's clock copy, which a wider nmos would move as much sooner,
* so the lock detector's ck1 comes from a buffer of its own on p1 with the standard input, and keeps
* the late edge of the lock window where the line's other clock copies put it. its ec copy is unused
* and loaded as the others, and its input adds 1.9 um on p1

* tap buffers, p rail
xbuf_p0 p0 vdd ep0 tck0 vdd vss tap_buffer
xbuf_p1 p1 gate_b1 t1 kp1 vdd vss tap_buffer w_input_n=1.15u
xbuf_p1_lock p1 vdd ep1 tck1 vdd vss tap_buffer
xbuf_p2 p2 gate_b2 t2 tck2 vdd vss tap_buffer w_input_n=0.9u
xbuf_p3 p3 vdd ep3 kp3 vdd vss tap_buffer
xbuf_p4 p4 gate_b4 t4 tck4 vdd vss tap_buffer
xbuf_p5 p5 vdd ep5 kp5 vdd vss tap_buffer
xbuf_p6 p6 gate_b6 t6 kp6 vdd vss tap_buffer
xbuf_p7 p7 vdd ep7 kp7 vdd vss tap_buffer
xbuf_p8 p8 gate_b8 t8 tck8 vdd vss tap_buffer
xbuf_p9 p9 vdd ep9 kp9 vdd vss tap_buffer
xbuf_p10 p10 gate_b10 t10 tck10 vdd vss tap_buffer
xbuf_p11 p11 vdd ep11 kp11 vdd vss tap_buffer
xbuf_p12 p12 gate_b12 t12 kp12 vdd vss tap_buffer
xbuf_p13 p13 vdd ep13 kp13 vdd vss tap_buffer
xbuf_p14 p14 gate_b14 t14 kp14 vdd vss tap_buffer
xbuf_p15 p15 vdd ep15 kp15 vdd vss tap_buffer
xbuf_p16 p16 vdd ep16 tck16 vdd vss tap_buffer

* tap buffers, n rail
xbuf_n0 n0 vdd en0 kn0 vdd vss tap_buffer
xbuf_n1 n1 vdd en1 kn1 vdd vss tap_buffer
xbuf_n2 n2 vss c2 kn2 vdd vss tap_buffer w_nor_n=0.50u
xbuf_n3 n3 vdd en3 kn3 vdd vss tap_buffer
xbuf_n4 n4 vss c4 kn4 vdd vss tap_buffer
xbuf_n5 n5 vdd en5 kn5 vdd vss tap_buffer
xbuf_n6 n6 vss c6 kn6 vdd vss tap_buffer
xbuf_n7 n7 vdd en7 kn7 vdd vss tap_buffer
xbuf_n8 n8 vss c8 kn8 vdd vss tap_buffer
xbuf_n9 n9 vdd en9 kn9 vdd vss tap_buffer
xbuf_n10 n10 vss c10 kn10 vdd vss tap_buffer
xbuf_n11 n11 vdd en11 kn11 vdd vss tap_buffer
xbuf_n12 n12 vss c12 kn12 vdd vss tap_buffer
xbuf_n13 n13 vdd en13 kn13 vdd vss tap_buffer
xbuf_n14 n14 vss c14 kn14 vdd vss tap_buffer w_out_n=2.0u
xbuf_n15 n15 vss c15 kn15 vdd vss tap_buffer w_out_n=3.9u
xbuf_n16 n16 vdd en16 kn16 vdd vss tap_buffer

* gate flops, each on the clock copy of its own stage's n rail, which rises when the tap falls
* the flops of ck10 to ck14 clock in the trigger cycle after fire_early has moved again, so they take fire_late
xgate_1 fire_early kn1 en gate_b1 vdd vss tap_gate_delayed
xgate_2 fire_early kn2 en gate_b2 vdd vss tap_gate
xgate_4 fire_early kn4 en gate_b4 vdd vss tap_gate
xgate_6 fire_early kn6 en gate_b6 vdd vss tap_gate
xgate_8 fire_early kn8 en gate_b8 vdd vss tap_gate
xgate_10 fire_late kn10 en gate_b10 vdd vss tap_gate
xgate_12 fire_late kn12 en gate_b12 vdd vss tap_gate
xgate_14 fire_late kn14 en gate_b14 vdd vss tap_gate

* ec copy loads
* every ec copy carries 20 um of combiner gate, the two 10u devices of a 60 ps term (t1, c2, t14,
* c15), and 4 fF of wire, about 20 um of metal2 at 0.2 fF/um. the 120 ps terms have two 6u
* devices, so each of their taps gets 8 um of dummy gate. the middle terms' loads differ, below,
* and t14 and c15 carry more, further below.
xdummy_t2 vss t2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tops up two 6u combiner gates to 20 um
xdummy_t4 vss t4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tops up two 6u combiner gates to 20 um
xdummy_t8 vss t8 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tops up two 6u combiner gates to 20 um
xdummy_t12 vss t12 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tops up two 6u combiner gates to 20 um
xdummy_c4 vss c4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tops up two 6u combiner gates to 20 um
xdummy_c12 vss c12 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tops up two 6u combiner gates to 20 um
xdummy_c14 vss c14 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 $ tops up two 6u combiner gates to 20 um

* middle terms
* a 120 ps term's dip leaves the predriver 12 to 34 ps narrower than its width at half the supply,
* and mismatch moves a dip by up to about 22 ps, so the third to sixth terms, with dips of 122 to 131 ps,
* lost lobes under mismatch. each is widened towards the 141 to 147 ps of the second and seventh
* terms' dips, on the sides that face the roomy middle slots: the third and fifth at their ends,
* the fourth at both, the sixth at its start, so the first and last slots keep their width
xdummy_c6 vss c6 vss vss sg13_lv_nmos w=30u l=0.13u ng=6 $ c6 falls about 12 ps later at tt
xdummy_c8 vss c8 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ c8 falls about 7 ps later at tt, less for the slot after the fourth lobe
xdummy_c10 vss c10 vss vss sg13_lv_nmos w=30u l=0.13u ng=6 $ c10 falls about 12 ps later at tt
* t6 and t10 carry only their 12 um of combiner gate, so each rises about 4.5 ps sooner at tt

* the last term's deep dip reaches the predriver outputs about 20 ps sooner than a 120 ps term's
* dip, which closed the seventh lobe's slot under mismatch. extra gate on t14 starts that term later,
* and extra gate on c15 ends it later, so the last lobe is widened on its free side only
xdummy_t14 vss t14 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 $ t14 rises about 9 ps later at tt
xdummy_c15 vss c15 vss vss sg13_lv_nmos w=70u l=0.13u ng=14 $ c15 falls about 34 ps later at tt

* unused ec copies, two dummy 10u gates each
xdummy_ein_p_1 vss ein_p vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ein_p_2 vss ein_p vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ein_n_1 vss ein_n vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ein_n_2 vss ein_n vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep1_1 vss ep1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep1_2 vss ep1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep0_1 vss ep0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep0_2 vss ep0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep3_1 vss ep3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep3_2 vss ep3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep5_1 vss ep5 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep5_2 vss ep5 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep7_1 vss ep7 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep7_2 vss ep7 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep9_1 vss ep9 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep9_2 vss ep9 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep11_1 vss ep11 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep11_2 vss ep11 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep13_1 vss ep13 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep13_2 vss ep13 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep15_1 vss ep15 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep15_2 vss ep15 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep16_1 vss ep16 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_ep16_2 vss ep16 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en0_1 vss en0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en0_2 vss en0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en1_1 vss en1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en1_2 vss en1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en3_1 vss en3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en3_2 vss en3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en5_1 vss en5 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en5_2 vss en5 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en7_1 vss en7 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en7_2 vss en7 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en9_1 vss en9 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en9_2 vss en9 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en11_1 vss en11 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en11_2 vss en11 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en13_1 vss en13 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en13_2 vss en13 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en16_1 vss en16 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate
xdummy_en16_2 vss en16 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 $ as one 60 ps combiner gate

* ec copy wiring
cwire_c2 c2 vss 4f
cwire_c4 c4 vss 4f
cwire_c6 c6 vss 4f
cwire_c8 c8 vss 4f
cwire_c10 c10 vss 4f
cwire_c12 c12 vss 4f
cwire_c14 c14 vss 4f
cwire_c15 c15 vss 4f
cwire_ein_p ein_p vss 4f
cwire_ein_n ein_n vss 4f
cwire_ep0 ep0 vss 4f
cwire_ep3 ep3 vss 4f
cwire_ep5 ep5 vss 4f
cwire_ep7 ep7 vss 4f
cwire_ep9 ep9 vss 4f
cwire_ep11 ep11 vss 4f
cwire_ep13 ep13 vss 4f
cwire_ep15 ep15 vss 4f
cwire_ep16 ep16 vss 4f
cwire_en0 en0 vss 4f
cwire_en1 en1 vss 4f
cwire_en3 en3 vss 4f
cwire_en5 en5 vss 4f
cwire_en7 en7 vss 4f
cwire_en9 en9 vss 4f
cwire_en11 en11 vss 4f
cwire_en13 en13 vss 4f
cwire_en16 en16 vss 4f
cwire_t1 t1 vss 4f
cwire_t2 t2 vss 4f
cwire_t4 t4 vss 4f
cwire_t6 t6 vss 4f
cwire_t8 t8 vss 4f
cwire_t10 t10 vss 4f
cwire_t12 t12 vss 4f
cwire_t14 t14 vss 4f

* clock copy loads
* the clock and data gate widths of the pfd, lock_detector, clock_divider, fire_window and gate flop
* inputs were summed per tap, and ckin and tck0 to tck16 carry at most 3.9 um (tck4, a tspc clock and
* the pol and range clock inverter), so every clock copy is made up to 6 um with dummy gates split
* between nmos and pmos. each also gets 4 fF of wire, about 20 um of metal2.
xdummy_tck0_n vss tck0 vss vss sg13_lv_nmos w=1.4u l=0.13u $ pfd and divider have 3.2 um
xdummy_tck0_p vdd tck0 vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ pfd and divider have 3.2 um
xdummy_tck1_n vss tck1 vss vss sg13_lv_nmos w=2.1u l=0.13u $ late sampler has 1.8 um
xdummy_tck1_p vdd tck1 vdd vdd sg13_lv_pmos w=2.1u l=0.13u $ late sampler has 1.8 um
xdummy_tck2_n vss tck2 vss vss sg13_lv_nmos w=1.8u l=0.13u $ pull-up tail flop has 2.4 um
xdummy_tck2_p vdd tck2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ pull-up tail flop has 2.4 um
xdummy_tck4_n vss tck4 vss vss sg13_lv_nmos w=1.05u l=0.13u $ trigger flop and the pol and range clock inverter have 3.9 um
xdummy_tck4_p vdd tck4 vdd vdd sg13_lv_pmos w=1.05u l=0.13u $ trigger flop and the pol and range clock inverter have 3.9 um
xdummy_tck8_n vss tck8 vss vss sg13_lv_nmos w=1.65u l=0.13u $ pfd arm flop and harmonic data have 2.7 um
xdummy_tck8_p vdd tck8 vdd vdd sg13_lv_pmos w=1.65u l=0.13u $ pfd arm flop and harmonic data have 2.7 um
xdummy_tck10_n vss tck10 vss vss sg13_lv_nmos w=1.8u l=0.13u $ fire_late flop has 2.4 um
xdummy_tck10_p vdd tck10 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ fire_late flop has 2.4 um
xdummy_tck16_n vss tck16 vss vss sg13_lv_nmos w=1.4u l=0.13u $ pfd, early and late data have 3.2 um
xdummy_tck16_p vdd tck16 vdd vdd sg13_lv_pmos w=1.4u l=0.13u $ pfd, early and late data have 3.2 um
xdummy_ckin_n vss ckin vss vss sg13_lv_nmos w=1.2u l=0.13u $ early and harmonic clocks have 3.6 um
xdummy_ckin_p vdd ckin vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ early and harmonic clocks have 3.6 um
xdummy_kn1_n vss kn1 vss vss sg13_lv_nmos w=2.55u l=0.13u $ gate flop clock inverter has 0.9 um
xdummy_kn1_p vdd kn1 vdd vdd sg13_lv_pmos w=2.55u l=0.13u $ gate flop clock inverter has 0.9 um
xdummy_kn2_n vss kn2 vss vss sg13_lv_nmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn2_p vdd kn2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn4_n vss kn4 vss vss sg13_lv_nmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn4_p vdd kn4 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn6_n vss kn6 vss vss sg13_lv_nmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn6_p vdd kn6 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn8_n vss kn8 vss vss sg13_lv_nmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn8_p vdd kn8 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn10_n vss kn10 vss vss sg13_lv_nmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn10_p vdd kn10 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn12_n vss kn12 vss vss sg13_lv_nmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn12_p vdd kn12 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn14_n vss kn14 vss vss sg13_lv_nmos w=1.8u l=0.13u $ gate flop has 2.4 um
xdummy_kn14_p vdd kn14 vdd vdd sg13_lv_pmos w=1.8u l=0.13u $ gate flop has 2.4 um

* unused clock copies, 6 um of dummy gate each
xdummy_kin_n_n vss kin_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kin_n_p vdd kin_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp3_n vss kp3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp3_p vdd kp3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp5_n vss kp5 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp5_p vdd kp5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp6_n vss kp6 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp6_p vdd kp6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp7_n vss kp7 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp7_p vdd kp7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp9_n vss kp9 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp9_p vdd kp9 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp11_n vss kp11 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp11_p vdd kp11 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp12_n vss kp12 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp12_p vdd kp12 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp13_n vss kp13 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp13_p vdd kp13 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp14_n vss kp14 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp14_p vdd kp14 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kp15_n vss kp15 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kp15_p vdd kp15 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn0_n vss kn0 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn0_p vdd kn0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn3_n vss kn3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn3_p vdd kn3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn5_n vss kn5 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn5_p vdd kn5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn7_n vss kn7 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn7_p vdd kn7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn9_n vss kn9 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn9_p vdd kn9 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn11_n vss kn11 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn11_p vdd kn11 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn13_n vss kn13 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn13_p vdd kn13 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn15_n vss kn15 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn15_p vdd kn15 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xdummy_kn16_n vss kn16 vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xdummy_kn16_p vdd kn16 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* clock copy wiring
cwire_ckin ckin vss 4f
cwire_tck0 tck0 vss 4f
cwire_tck1 tck1 vss 4f
cwire_tck2 tck2 vss 4f
cwire_tck4 tck4 vss 4f
cwire_tck8 tck8 vss 4f
cwire_tck10 tck10 vss 4f
cwire_tck16 tck16 vss 4f
cwire_kn1 kn1 vss 4f
cwire_kn2 kn2 vss 4f
cwire_kn4 kn4 vss 4f
cwire_kn6 kn6 vss 4f
cwire_kn8 kn8 vss 4f
cwire_kn10 kn10 vss 4f
cwire_kn12 kn12 vss 4f
cwire_kn14 kn14 vss 4f
cwire_kin_n kin_n vss 4f
cwire_kp3 kp3 vss 4f
cwire_kp5 kp5 vss 4f
cwire_kp6 kp6 vss 4f
cwire_kp7 kp7 vss 4f
cwire_kp9 kp9 vss 4f
cwire_kp11 kp11 vss 4f
cwire_kp12 kp12 vss 4f
cwire_kp13 kp13 vss 4f
cwire_kp14 kp14 vss 4f
cwire_kp15 kp15 vss 4f
cwire_kn0 kn0 vss 4f
cwire_kn3 kn3 vss 4f
cwire_kn5 kn5 vss 4f
cwire_kn7 kn7 vss 4f
cwire_kn9 kn9 vss 4f
cwire_kn11 kn11 vss 4f
cwire_kn13 kn13 vss 4f
cwire_kn15 kn15 vss 4f
cwire_kn16 kn16 vss 4f
.ends dll
