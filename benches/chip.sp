* weaveedge chip bench: start-up from en, lock, then four pulses

.include "$ROOT/design/dll.spice"
.include "$ROOT/design/controller.spice"
.include "$ROOT/design/weaveedge.spice"

.include "$ROOT/benches/macro_supply.inc"

* enable released at 1 ns, rst_n held high
ven en_source 0 pwl(0 0 1n 0 1.04n {vdd})
ren en_source en 50
vrst rst_source 0 {vdd}
rrst rst_source rst_n 50

* user logic, launched 100 ps after the ref edges, high for one cycle before each fire cycle
* the first pulse stays alone in the ten cycles that power is averaged over, the other three follow
* two cycles apart, and pol and range_hi move in the window cycle of the pulse before
.param fire1=46 fire2=54 fire3=56 fire4=58
.func launch(cycle) {0.6n + cycle*960p}
* stop at the end of the last pulse window
.csparam tstop={0.5n + (fire4+2)*960p}
vtrig trig_source 0 pwl(0 0
+ {launch(fire1-1)} 0 {launch(fire1-1)+40p} {vdd} {launch(fire1)} {vdd} {launch(fire1)+40p} 0
+ {launch(fire2-1)} 0 {launch(fire2-1)+40p} {vdd} {launch(fire2)} {vdd} {launch(fire2)+40p} 0
+ {launch(fire3-1)} 0 {launch(fire3-1)+40p} {vdd} {launch(fire3)} {vdd} {launch(fire3)+40p} 0
+ {launch(fire4-1)} 0 {launch(fire4-1)+40p} {vdd} {launch(fire4)} {vdd} {launch(fire4)+40p} 0)
rtrig trig_source trig 50
vpol pol_source 0 pwl(0 {vdd} {launch(fire1)} {vdd} {launch(fire1)+40p} 0
+ {launch(fire2)} 0 {launch(fire2)+40p} {vdd} {launch(fire3)} {vdd} {launch(fire3)+40p} 0)
rpol pol_source pol 50
vrange range_source 0 pwl(0 {vdd} {launch(fire2)} {vdd} {launch(fire2)+40p} 0)
rrange range_source range_hi 50

* antenna and pads
xdut ref en rst_n trig pol range_hi ibias outp outn lock vdd 0 weaveedge
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
clock lock 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* outputs, taps, supply, the firing flops' clocks and data, the pulse path between its blocks and the end terms' taps
save v(outp) v(outn) v(lock) v(trig) v(xdut.xdll.p0) v(xdut.xdll.p4) v(xdut.xdll.p8) v(xdut.xdll.p12) v(xdut.xdll.p16) i(vsupply) v(xdut.tck2) v(xdut.tck4) v(xdut.tck10) v(xdut.xwindow.k4) v(xdut.xwindow.arm) v(xdut.fire_early) v(xdut.fire_late) v(xdut.xwindow.fire_tail) v(xdut.xwindow.pol_d) v(xdut.xwindow.rng_d) v(xdut.xdll.xgate_1.clkd) v(xdut.xdll.kn2) v(xdut.xdll.kn4) v(xdut.xdll.kn6) v(xdut.xdll.kn8) v(xdut.xdll.kn10) v(xdut.xdll.kn12) v(xdut.xdll.kn14) v(xdut.pb1) v(xdut.pb2) v(xdut.nb1) v(xdut.nb2) v(xdut.xpredriver_p.q1) v(xdut.xpredriver_p.q2) v(xdut.xpredriver_p.s3) v(xdut.xpredriver_n.q1) v(xdut.xpredriver_n.q2) v(xdut.xpredriver_n.s3) v(xdut.dp) v(xdut.dn) v(xdut.xdll.p1) v(xdut.xdll.n2) v(xdut.xdll.p14) v(xdut.xdll.n15) v(xdut.t1) v(xdut.c2) v(xdut.t2) v(xdut.c4) v(xdut.t4) v(xdut.c14) v(xdut.t14) v(xdut.c15) v(xdut.pol_q)
tran 2p $&tstop 0 10p
wrdata chip.txt v(outp) v(outn) v(lock) v(trig) v(xdut.xdll.p0) v(xdut.xdll.p4) v(xdut.xdll.p8) v(xdut.xdll.p12) v(xdut.xdll.p16) i(vsupply) v(xdut.tck2) v(xdut.tck4) v(xdut.tck10) v(xdut.xwindow.k4) v(xdut.xwindow.arm) v(xdut.fire_early) v(xdut.fire_late) v(xdut.xwindow.fire_tail) v(xdut.xwindow.pol_d) v(xdut.xwindow.rng_d) v(xdut.xdll.xgate_1.clkd) v(xdut.xdll.kn2) v(xdut.xdll.kn4) v(xdut.xdll.kn6) v(xdut.xdll.kn8) v(xdut.xdll.kn10) v(xdut.xdll.kn12) v(xdut.xdll.kn14) v(xdut.pb1) v(xdut.pb2) v(xdut.nb1) v(xdut.nb2) v(xdut.xpredriver_p.q1) v(xdut.xpredriver_p.q2) v(xdut.xpredriver_p.s3) v(xdut.xpredriver_n.q1) v(xdut.xpredriver_n.q2) v(xdut.xpredriver_n.s3) v(xdut.dp) v(xdut.dn) v(xdut.xdll.p1) v(xdut.xdll.n2) v(xdut.xdll.p14) v(xdut.xdll.n15) v(xdut.t1) v(xdut.c2) v(xdut.t2) v(xdut.c4) v(xdut.t4) v(xdut.c14) v(xdut.t14) v(xdut.c15) v(xdut.pol_q)
.endc
.end
