* weaveedge lock hold bench: start-up from en, then 200 reference cycles in which the lock output
* must stay high from its first rise, with no restart from preset. the loop is the macro's own,
* line, tap buffers, lock detector, divider, controller and lock driver, with the fire window on its
* clock copies; the combiner, predrivers and bridge are left out, because with no trigger their
* nodes stay put and the ideal supply carries nothing from them to the loop

.include "$ROOT/design/dll.spice"
.include "$ROOT/design/controller.spice"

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

* the macro's loop, as in design/weaveedge.spice
xdll ref en arm preset ibias fire_early fire_late vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd 0 dll
xdetector ckin tck1 tck8 tck16 early late harmonic vdd 0 lock_detector
xdivider tck0 en clk_ctl vdd 0 clock_divider
xcontroller clk_ctl en rst_n early late harmonic preset arm lock_q vdd 0 controller
xlock lock_q lock vdd 0 lock_driver
xwindow tck2 tck4 tck10 trig pol range_hi en fire_early fire_late pu_b pol_q range_q vdd 0 fire_window

* the lock pin's load
clock lock 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the lock pin, the controller's preset and arm, and the lock detector's clocks
save v(lock) v(preset) v(arm) v(ckin) v(tck1) v(tck8) v(tck16) v(xdll.p0) v(xdll.p16)
tran 2p $&tstop 0 10p
wrdata lock_hold.txt v(lock) v(preset) v(arm) v(ckin) v(tck1) v(tck8) v(tck16) v(xdll.p0) v(xdll.p16)
.endc
.end
