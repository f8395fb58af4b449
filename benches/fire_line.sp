* weaveedge fire line bench: the pulse path behind the real delay line, held open loop at a fixed vctrl

.include "$ROOT/design/dll.spice"
.param vctl=0.515

.include "$ROOT/benches/macro_supply.inc"
* en high from the start, so the operating point holds the line running
ven en_source 0 {vdd}
ren en_source en 50

* vctl is the taps bench's lock voltage at tt, which gives a 970 ps line as the locked loop does
.include "$ROOT/benches/loop_open.inc"

* user logic, launched 100 ps after the ref edges of cycles 3, 5, 7 and 9, which fire cycles 4, 6, 8 and 10
* (pol 1 high, pol 0 high, pol 1 low, pol 0 low); pol and range_hi move inside each firing cycle
vtrig trig_source 0 pwl(0 0 3.480n 0 3.520n {vdd} 4.440n {vdd} 4.480n 0
+ 5.400n 0 5.440n {vdd} 6.360n {vdd} 6.400n 0
+ 7.320n 0 7.360n {vdd} 8.280n {vdd} 8.320n 0
+ 9.240n 0 9.280n {vdd} 10.200n {vdd} 10.240n 0)
vpol pol_source 0 pwl(0 {vdd} 4.440n {vdd} 4.480n 0 6.360n 0 6.400n {vdd} 8.280n {vdd} 8.320n 0)
vrange range_source 0 pwl(0 {vdd} 6.360n {vdd} 6.400n 0)
rtrig trig_source trig 50
rpol pol_source pol 50
rrange range_source range_hi 50

xdll ref en arm preset ibias fire_early fire_late vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd 0 dll
xlock ckin tck1 tck8 tck16 early late harmonic vdd 0 lock_detector
xdivider tck0 en clk_ctl vdd 0 clock_divider
xwindow tck2 tck4 tck10 trig pol range_hi en fire_early fire_late pu_b pol_q range_q vdd 0 fire_window
xcombiner t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 pu_b pb1 pb2 nb1 nb2 vdd 0 edge_combiner
xpredriver_p pb2 pb1 nb1 nb2 pol_q dp vdd 0 predriver
xpredriver_n nb1 nb2 pb2 pb1 pol_q dn vdd 0 predriver
xbridge dp dn range_q en outp outn vdd 0 hbridge

* antenna and pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdll.p1) v(xdll.p2) v(xdll.p4) v(xdll.p6) v(xdll.p8) v(xdll.p10) v(xdll.p12) v(xdll.p14) v(xdll.p15) v(tck0) v(tck4) v(tck10) v(tck16) v(xdll.kn1) v(xdll.kn2) v(xdll.kn4) v(xdll.kn6) v(xdll.kn8) v(xdll.kn10) v(xdll.kn12) v(xdll.kn14) v(trig) v(fire_early) v(fire_late) v(xwindow.arm) v(pu_b) v(pol_q) v(range_q) v(xdll.gate_b1) v(xdll.gate_b14) v(t1) v(c2) v(t14) v(c15) v(pb1) v(pb2) v(nb1) v(nb2) v(xpredriver_p.q1) v(xpredriver_p.q2) v(xpredriver_p.s3) v(xpredriver_n.q1) v(xpredriver_n.q2) v(xpredriver_n.s3) v(dp) v(dn) v(xdll.xbuf_p1.in_b) v(xdll.xbuf_p1.e1) v(xdll.xbuf_p1.e1_b) v(xdll.xbuf_n2.in_b) v(xdll.xbuf_n2.e1) v(xdll.xbuf_n2.e1_b) v(xdll.n2) v(xdll.xbuf_p14.in_b) v(xdll.xbuf_p14.e1) v(xdll.xbuf_p14.e1_b) v(xdll.xbuf_n15.in_b) v(xdll.xbuf_n15.e1) v(xdll.xbuf_n15.e1_b) v(xdll.n15) v(t4) v(t6) v(t8) v(t10) v(t12) v(c4) v(c6) v(c8) v(c10) v(c12) v(c14)
tran 2p 12.2n 0 10p
let vd = v(outp)-v(outn)
wrdata fire_line.txt vd v(xdll.p1) v(xdll.p2) v(xdll.p4) v(xdll.p6) v(xdll.p8) v(xdll.p10) v(xdll.p12) v(xdll.p14) v(xdll.p15) v(tck0) v(tck4) v(tck10) v(tck16) v(xdll.kn1) v(xdll.kn2) v(xdll.kn4) v(xdll.kn6) v(xdll.kn8) v(xdll.kn10) v(xdll.kn12) v(xdll.kn14) v(trig) v(fire_early) v(fire_late) v(xwindow.arm) v(pu_b) v(pol_q) v(range_q) v(xdll.gate_b1) v(xdll.gate_b14) v(t1) v(c2) v(t14) v(c15) v(pb1) v(pb2) v(nb1) v(nb2) v(xpredriver_p.q1) v(xpredriver_p.q2) v(xpredriver_p.s3) v(xpredriver_n.q1) v(xpredriver_n.q2) v(xpredriver_n.s3) v(dp) v(dn) v(xdll.xbuf_p1.in_b) v(xdll.xbuf_p1.e1) v(xdll.xbuf_p1.e1_b) v(xdll.xbuf_n2.in_b) v(xdll.xbuf_n2.e1) v(xdll.xbuf_n2.e1_b) v(xdll.n2) v(xdll.xbuf_p14.in_b) v(xdll.xbuf_p14.e1) v(xdll.xbuf_p14.e1_b) v(xdll.xbuf_n15.in_b) v(xdll.xbuf_n15.e1) v(xdll.xbuf_n15.e1_b) v(xdll.n15) v(t4) v(t6) v(t8) v(t10) v(t12) v(c4) v(c6) v(c8) v(c10) v(c12) v(c14)
meas tran line_t0 when v(tck0)=0.6 rise=8
meas tran line_t16 when v(tck16)=0.6 rise=8
let line_delay_ps = (line_t16 - line_t0)/1p
echo "line_delay_ps = $&line_delay_ps"
.endc
.end
