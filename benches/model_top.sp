* weaveedge model bench, top level: one pulse of the macro with the loop started near its lock point

.include "$ROOT/design/dll.spice"
.include "$ROOT/benches/controller_held.inc"
.include "$ROOT/design/weaveedge.spice"
.param vctl=0.515

.include "$ROOT/benches/macro_supply.inc"
* en and rst_n high from the start, so the operating point holds the line running
ven en_source 0 {vdd}
ren en_source en 50
vrst rst_source 0 {vdd}
rrst rst_source rst_n 50

* loop capacitor at the open line's lock voltage
.ic v(xdut.vctrl)={vctl}

* one trigger in cycle 14, launched 100 ps after its ref edge, fires cycle 15 with the first lobe positive.
* the line's starve bias settles over several ns, so the loop needs about 14 cycles from the open line's
* lock voltage before ck16 stays within 2 ps of ck0
vtrig trig_source 0 pwl(0 0 14.04n 0 14.08n {vdd} 15.00n {vdd} 15.04n 0)
rtrig trig_source trig 50
vpol pol_source 0 {vdd}
rpol pol_source pol 50
vrange range_source 0 {vdd}
rrange range_source range_hi 50

xdut ref en rst_n trig pol range_hi ibias outp outn lock vdd 0 weaveedge

* antenna and pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
clock lock 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.vctrl) v(xdut.xdll.p0) v(xdut.xdll.p16)
tran 2p 16.8n 0 10p
let vd = v(outp)-v(outn)
wrdata top.txt vd v(xdut.vctrl) v(xdut.xdll.p0) v(xdut.xdll.p16)
.endc
.end
