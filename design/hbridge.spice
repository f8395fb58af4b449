.subckt hbridge dp dn range_q en outp outn vdd vss

.subckt hbridge_segment d e eb o vdd vss units=1
* a bank of identical unit segments, drawn as units side by side and netlisted as one device each
* data devices at the pin keep the predriver load down, enables at the rail are four times wider
xmpe sp eb vdd vdd sg13_lv_pmos w={units*14u} l=0.13u ng={units*4} $ 7/20 of the former 40u segment, four times the data device
xmpd o d sp vdd sg13_lv_pmos w={units*3.5u} l=0.13u ng={units} $ 7/20 of the former 10u, so 20 units keep the 70u total and the amplitude
xmnd o d sn vss sg13_lv_nmos w={units*2.1u} l=0.13u ng={units} $ 7/20 of the former 6u, same predriver load
xmne sn e vss vss sg13_lv_nmos w={units*8.4u} l=0.13u ng={units*3} $ 7/20 of the former 24u, four times the data device
.ends

* segment enables, a = seven units always on, b = thirteen range units
xmeapa eax en vdd vdd sg13_lv_pmos w=1u l=0.13u $ static
xmeana eax en vss vss sg13_lv_nmos w=0.5u l=0.13u $ static
xmeap1 ea eax vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ a-bank enables of both outputs, static
xmean1 ea eax vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ a-bank enables of both outputs, static
xmeap2 eab ea vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ a-bank enables of both outputs, static
xmean2 eab ea vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ a-bank enables of both outputs, static
xmebpa ebx en vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2, static
xmebpb ebx range_q vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2, static
xmebna ebx en ebm vss sg13_lv_nmos w=1u l=0.13u $ nand2, static
xmebnb ebm range_q vss vss sg13_lv_nmos w=1u l=0.13u $ nand2, static
xmebp1 eb ebx vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ b-bank enables of both outputs, static
xmebn1 eb ebx vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ b-bank enables of both outputs, static
xmebp2 ebb eb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 $ b-bank enables of both outputs, static
xmebn2 ebb eb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ b-bank enables of both outputs, static

* one bank per output, the predrivers already select the polarity
* 7 of 20 units stay on in the low range. the ratio comes out above the unit count because the
* load is not much larger than the units' on-resistance: 0.48 at tt, 0.56 at ff_cold and 0.42 to
* 0.43 at ss with ideal 120 ps predriver pulses, against 0.57, 0.65 and 0.50 with 3 of 7
* (sizing/hbridge_ratio.sp, four corners), and 0.50 at tt and 0.59 at ff_cold in the chip bench
xoutp_a dp ea eab outp vdd vss hbridge_segment units=7
xoutp_b dp eb ebb outp vdd vss hbridge_segment units=13
xoutn_a dn ea eab outn vdd vss hbridge_segment units=7
xoutn_b dn eb ebb outn vdd vss hbridge_segment units=13

* wiring, predriver to bridge about 60 um, bridge to pad about 50 um of wide metal
cwp dp vss 12f
cwn dn vss 12f
cwop outp vss 15f
cwon outn vss 15f

* neutralization
* the data devices' gate-drain capacitance kicks each output against the coming lobe. ahead of the
* first low-range lobe the kick reached 0.2 of the lobes, so each predriver also couples 25 fF into
* the opposite output, which cuts the kick by a quarter at some cost in net area. the kit's mim
* capacitor gives 1.5 fF/um2 and 0.04 fF/um of edge, so a 4.03 um square is 25 fF; its bottom plate
* sits on the output, whose pad already carries 150 fF
xcnp dp outn cap_cmim w=4.03u l=4.03u $ 25.0 fF at typical, 22.6 and 27.4 fF at the bcs and wcs corners
xcnn dn outp cap_cmim w=4.03u l=4.03u $ as xcnp
.ends
