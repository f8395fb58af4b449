.subckt hbridge dp dn range_q en outp outn vdd vss

.subckt hbridge_segment d e eb o vdd vss
* data devices at the pin keep the predriver load down, enables at the rail are four times wider
xmpe sp eb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10
xmpd o d sp vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmnd o d sn vss sg13_lv_nmos w=6u l=0.13u ng=4
xmne sn e vss vss sg13_lv_nmos w=24u l=0.13u ng=8
.ends

* segment enables, a = three segments always on, b = four range segments
xmeapa eax en vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xmeana eax en vss vss sg13_lv_nmos w=0.5u l=0.13u $ static
xmeap1 ea eax vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ six enable gates, static
xmean1 ea eax vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ six enable gates, static
xmeap2 eab ea vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ six enable gates, static
xmean2 eab ea vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ six enable gates, static
xmebpa ebx en vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2, static
xmebpb ebx range_q vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2, static
xmebna ebx en ebm vss sg13_lv_nmos w=1u l=0.13u $ nand2, static
xmebnb ebm range_q vss vss sg13_lv_nmos w=1u l=0.13u $ nand2, static
xmebp1 eb ebx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ eight enable gates, static
xmebn1 eb ebx vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ eight enable gates, static
xmebp2 ebb eb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ eight enable gates, static
xmebn2 ebb eb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ eight enable gates, static

* one bank per output, the predrivers already select the polarity
xoutp1 dp ea eab outp vdd vss hbridge_segment
xoutp2 dp ea eab outp vdd vss hbridge_segment
xoutp3 dp ea eab outp vdd vss hbridge_segment
xoutp4 dp eb ebb outp vdd vss hbridge_segment
xoutp5 dp eb ebb outp vdd vss hbridge_segment
xoutp6 dp eb ebb outp vdd vss hbridge_segment
xoutp7 dp eb ebb outp vdd vss hbridge_segment

xoutn1 dn ea eab outn vdd vss hbridge_segment
xoutn2 dn ea eab outn vdd vss hbridge_segment
xoutn3 dn ea eab outn vdd vss hbridge_segment
xoutn4 dn eb ebb outn vdd vss hbridge_segment
xoutn5 dn eb ebb outn vdd vss hbridge_segment
xoutn6 dn eb ebb outn vdd vss hbridge_segment
xoutn7 dn eb ebb outn vdd vss hbridge_segment

* wiring, predriver to bridge about 60 um, bridge to pad about 50 um of wide metal
cwp dp vss 12f
cwn dn vss 12f
cwop outp vss 15f
cwon outn vss 15f
.ends
