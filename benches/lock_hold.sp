* weaveedge lock hold bench: start-up from en, then 200 reference cycles in which the lock output
* must stay high from its first rise, with no restart from preset, the whole macro idling untriggered

.include "$ROOT/design/dll.spice"
.include "$ROOT/design/controller.spice"
.include "$ROOT/design/weaveedge.spice"

.include "$ROOT/benches/macro_supply.inc"

* enable released at 1 ns, rst_n held high
ven en_source 0 pwl(0 0 1n 0 1.04n {vdd})
ren en_source en 50
vrst rst_source 0 {vdd}
rrst rst_source rst_n 50

* no trigger: the lock output is judged while the macro idles locked
vtrig trig_source 0 0
rtrig trig_source trig 200
vpol pol_source 0 0
rpol pol_source pol 200
vrange range_source 0 {vdd}
rrange range_source range_hi 200

* 200 reference cycles from the first ref edge at 0.5 ns
.csparam tstop={0.5n + 200*960p}

* antenna, pads and the lock pin's load, as the chip bench has them
xdut ref en rst_n trig pol range_hi ibias outp outn lock vdd 0 weaveedge
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
clock lock 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the lock pin, the controller's preset and arm, and the lock detector's clocks
save v(lock) v(xdut.preset) v(xdut.arm) v(xdut.ckin) v(xdut.tck1) v(xdut.tck8) v(xdut.tck16) v(xdut.xdll.p0) v(xdut.xdll.p16)
tran 2p $&tstop 0 10p
wrdata lock_hold.txt v(lock) v(xdut.preset) v(xdut.arm) v(xdut.ckin) v(xdut.tck1) v(xdut.tck8) v(xdut.tck16) v(xdut.xdll.p0) v(xdut.xdll.p16)
.endc
.end
