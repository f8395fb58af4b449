.subckt delay_line lin_p lin_n vcn vcp p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd vss

* stages 0 to 16
xstage0 lin_p lin_n p0 n0 vcn vcp vdd vss delay_stage
xstage1 p0 n0 p1 n1 vcn vcp vdd vss delay_stage
xstage2 p1 n1 p2 n2 vcn vcp vdd vss delay_stage
xstage3 p2 n2 p3 n3 vcn vcp vdd vss delay_stage
xstage4 p3 n3 p4 n4 vcn vcp vdd vss delay_stage
xstage5 p4 n4 p5 n5 vcn vcp vdd vss delay_stage
xstage6 p5 n5 p6 n6 vcn vcp vdd vss delay_stage
xstage7 p6 n6 p7 n7 vcn vcp vdd vss delay_stage
xstage8 p7 n7 p8 n8 vcn vcp vdd vss delay_stage
xstage9 p8 n8 p9 n9 vcn vcp vdd vss delay_stage
xstage10 p9 n9 p10 n10 vcn vcp vdd vss delay_stage
xstage11 p10 n10 p11 n11 vcn vcp vdd vss delay_stage
xstage12 p11 n11 p12 n12 vcn vcp vdd vss delay_stage
xstage13 p12 n12 p13 n13 vcn vcp vdd vss delay_stage
xstage14 p13 n13 p14 n14 vcn vcp vdd vss delay_stage
xstage15 p14 n14 p15 n15 vcn vcp vdd vss delay_stage
xstage16 p15 n15 p16 n16 vcn vcp vdd vss delay_stage

* dummy load on stage 16
xstage_dummy p16 n16 dummy_p dummy_n vcn vcp vdd vss delay_stage

* tap wiring, about 10 um of metal2 to the next stage and the tap buffer at 0.2 fF/um
cwire_p0 p0 vss 2f
cwire_n0 n0 vss 2f
cwire_p1 p1 vss 2f
cwire_n1 n1 vss 2f
cwire_p2 p2 vss 2f
cwire_n2 n2 vss 2f
cwire_p3 p3 vss 2f
cwire_n3 n3 vss 2f
cwire_p4 p4 vss 2f
cwire_n4 n4 vss 2f
cwire_p5 p5 vss 2f
cwire_n5 n5 vss 2f
cwire_p6 p6 vss 2f
cwire_n6 n6 vss 2f
cwire_p7 p7 vss 2f
cwire_n7 n7 vss 2f
cwire_p8 p8 vss 2f
cwire_n8 n8 vss 2f
cwire_p9 p9 vss 2f
cwire_n9 n9 vss 2f
cwire_p10 p10 vss 2f
cwire_n10 n10 vss 2f
cwire_p11 p11 vss 2f
cwire_n11 n11 vss 2f
cwire_p12 p12 vss 2f
cwire_n12 n12 vss 2f
cwire_p13 p13 vss 2f
cwire_n13 n13 vss 2f
cwire_p14 p14 vss 2f
cwire_n14 n14 vss 2f
cwire_p15 p15 vss 2f
cwire_n15 n15 vss 2f
cwire_p16 p16 vss 2f
cwire_n16 n16 vss 2f
cwire_dummy_p dummy_p vss 2f
cwire_dummy_n dummy_n vss 2f
.ends delay_line
