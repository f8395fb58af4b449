.subckt hbridge p n pol_q range_q en outp outn vdd vss

.subckt hbridge_segment d e eb o vdd vss
xmpe sp eb vdd vdd sg13_lv_pmos w=26u l=0.13u ng=8
xmpd o d sp vdd sg13_lv_pmos w=13u l=0.13u ng=4
xmnd o d sn vss sg13_lv_nmos w=8u l=0.13u ng=4
xmne sn e vss vss sg13_lv_nmos w=16u l=0.13u ng=8
.ends

* bank enables
xmpi polb pol_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmni polb pol_q vss vss sg13_lv_nmos w=0.5u l=0.13u

* a = first two segments, b = range segments; suffix 1 when pol_q is high
xmea1pa ea1x en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmea1pb ea1x pol_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmea1na ea1x en ea1m vss sg13_lv_nmos w=1u l=0.13u
xmea1nb ea1m pol_q vss vss sg13_lv_nmos w=1u l=0.13u
xmea1p1 ea1 ea1x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmea1n1 ea1 ea1x vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmea1p2 ea1b ea1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmea1n2 ea1b ea1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmeb1pa eb1x en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmeb1pb eb1x pol_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmeb1pc eb1x range_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmeb1na eb1x en eb1m vss sg13_lv_nmos w=1.5u l=0.13u
xmeb1nb eb1m pol_q eb1k vss sg13_lv_nmos w=1.5u l=0.13u
xmeb1nc eb1k range_q vss vss sg13_lv_nmos w=1.5u l=0.13u
xmeb1p1 eb1 eb1x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmeb1n1 eb1 eb1x vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmeb1p2 eb1b eb1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmeb1n2 eb1b eb1 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmea0pa ea0x en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmea0pb ea0x polb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmea0na ea0x en ea0m vss sg13_lv_nmos w=1u l=0.13u
xmea0nb ea0m polb vss vss sg13_lv_nmos w=1u l=0.13u
xmea0p1 ea0 ea0x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmea0n1 ea0 ea0x vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmea0p2 ea0b ea0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmea0n2 ea0b ea0 vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmeb0pa eb0x en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmeb0pb eb0x polb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmeb0pc eb0x range_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xmeb0na eb0x en eb0m vss sg13_lv_nmos w=1.5u l=0.13u
xmeb0nb eb0m polb eb0k vss sg13_lv_nmos w=1.5u l=0.13u
xmeb0nc eb0k range_q vss vss sg13_lv_nmos w=1.5u l=0.13u
xmeb0p1 eb0 eb0x vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmeb0n1 eb0 eb0x vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmeb0p2 eb0b eb0 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xmeb0n2 eb0b eb0 vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* outp banks: from n while pol_q is low, from p while pol_q is high
* outn banks: from p while pol_q is low, from n while pol_q is high

xoutp_p1 p ea1 ea1b outp vdd vss hbridge_segment
xoutp_p2 p ea1 ea1b outp vdd vss hbridge_segment
xoutp_p3 p eb1 eb1b outp vdd vss hbridge_segment
xoutp_p4 p eb1 eb1b outp vdd vss hbridge_segment
xoutp_p5 p eb1 eb1b outp vdd vss hbridge_segment
xoutp_p6 p eb1 eb1b outp vdd vss hbridge_segment
xoutp_p7 p eb1 eb1b outp vdd vss hbridge_segment

xoutp_n1 n ea0 ea0b outp vdd vss hbridge_segment
xoutp_n2 n ea0 ea0b outp vdd vss hbridge_segment
xoutp_n3 n eb0 eb0b outp vdd vss hbridge_segment
xoutp_n4 n eb0 eb0b outp vdd vss hbridge_segment
xoutp_n5 n eb0 eb0b outp vdd vss hbridge_segment
xoutp_n6 n eb0 eb0b outp vdd vss hbridge_segment
xoutp_n7 n eb0 eb0b outp vdd vss hbridge_segment

xoutn_p1 p ea0 ea0b outn vdd vss hbridge_segment
xoutn_p2 p ea0 ea0b outn vdd vss hbridge_segment
xoutn_p3 p eb0 eb0b outn vdd vss hbridge_segment
xoutn_p4 p eb0 eb0b outn vdd vss hbridge_segment
xoutn_p5 p eb0 eb0b outn vdd vss hbridge_segment
xoutn_p6 p eb0 eb0b outn vdd vss hbridge_segment
xoutn_p7 p eb0 eb0b outn vdd vss hbridge_segment

xoutn_n1 n ea1 ea1b outn vdd vss hbridge_segment
xoutn_n2 n ea1 ea1b outn vdd vss hbridge_segment
xoutn_n3 n eb1 eb1b outn vdd vss hbridge_segment
xoutn_n4 n eb1 eb1b outn vdd vss hbridge_segment
xoutn_n5 n eb1 eb1b outn vdd vss hbridge_segment
xoutn_n6 n eb1 eb1b outn vdd vss hbridge_segment
xoutn_n7 n eb1 eb1b outn vdd vss hbridge_segment

* wiring, predriver to bridge about 60 um, bridge to pad about 50 um of wide metal
cwp p vss 12f
cwn n vss 12f
cwop outp vss 15f
cwon outn vss 15f
.ends
