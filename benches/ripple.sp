* weaveedge ripple bench: dll started from preset as in the taps bench under a 30 mV, 50 MHz square supply ripple

.include "$ROOT/design/dll.spice"
.include "$ROOT/benches/dll_loads.inc"

* timing in reference cycles from the first ref edge at 0.5 ns
* preset through cycle 8, ripple from cycle 20 while the loop still acquires, as logic on the die
* would disturb it, and the shift taken over the whole ripple period that starts at cycle measure
.param period=960p tfirst=0.5n measure=28
.param tarm={tfirst+8*period+0.2n} tripple={tfirst+20*period}
.csparam tstop={tfirst+measure*period+20.3n}

* square wave with 100 ps edges
vsupply vdd 0 pulse({vdd-0.015} {vdd+0.015} {tripple} 100p 100p 9.9n 20n)
* bias current from its own supply, so vsupply carries the macro alone
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
* ref starts two cycles before arming, as in the taps bench
vref ref_source 0 pulse(0 {vdd} {tfirst+6*period} 40p 40p 440p {period})
rref ref_source ref 50
ven en_source 0 {vdd}
ren en_source en 50

* controller outputs with the bridge's 20 ps edges
vpreset preset_source 0 pwl(0 {vdd} {tarm} {vdd} {tarm+20p} 0)
rpreset preset_source preset 50
varm arm_source 0 pwl(0 0 {tarm} 0 {tarm+20p} {vdd})
rarm arm_source arm 50

xdll ref en arm preset ibias fire_early fire_late vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd 0 dll

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(vctrl) v(xdll.p0) v(xdll.p4) v(xdll.p8) v(xdll.p12) v(xdll.p15) v(xdll.p16)
tran 2p $&tstop 0 10p
wrdata ripple.txt v(ref) v(vctrl) v(xdll.p0) v(xdll.p4) v(xdll.p8) v(xdll.p12) v(xdll.p15) v(xdll.p16)
.endc
.end
