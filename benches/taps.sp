* weaveedge taps bench: dll started from preset and armed as the controller does, then open-loop supply steps

.include "$ROOT/design/dll.spice"
.include "$ROOT/benches/dll_loads.inc"

* timing in reference cycles from the first ref edge at 0.5 ns
* preset through cycle 8 as the controller holds it, taps measured on the line launched at cycle
* measure, then disarmed and the supply stepped up and down one cycle apart
.param period=960p tfirst=0.5n measure=28
.param tarm={tfirst+8*period+0.2n} tdisarm={tfirst+(measure+1)*period+0.2n}
.param tup={tfirst+(measure+2)*period-0.25n} tdown={tfirst+(measure+3)*period-0.25n}
* stop after the ck15 edge launched with the down step, which comes 1.1 to 1.2 ns after its ref edge
.csparam tstop={tfirst+(measure+3)*period+1.6n}

* supply steps of +15 mV and -15 mV, each 250 ps ahead of the ref edge that launches the measured ck15
vsupply vdd 0 pwl(0 {vdd} {tup} {vdd} {tup+40p} {vdd+0.015} {tdown} {vdd+0.015} {tdown+40p} {vdd-0.015})
* bias current from its own supply, so vsupply carries the macro alone
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u

* ref starts two cycles before arming, because a line held at preset is already periodic by then
* and the cycles before add nothing but run time
vref ref_source 0 pulse(0 {vdd} {tfirst+6*period} 40p 40p 440p {period})
rref ref_source ref 50
ven en_source 0 {vdd}
ren en_source en 50

* controller outputs with the bridge's 20 ps edges
vpreset preset_source 0 pwl(0 {vdd} {tarm} {vdd} {tarm+20p} 0)
rpreset preset_source preset 50
varm arm_source 0 pwl(0 0 {tarm} 0 {tarm+20p} {vdd} {tdisarm} {vdd} {tdisarm+20p} 0)
rarm arm_source arm 50

xdll ref en arm preset ibias fire_early fire_late vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd 0 dll

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(vctrl) v(xdll.p0) v(xdll.p1) v(xdll.p2) v(xdll.p3) v(xdll.p4) v(xdll.p5) v(xdll.p6) v(xdll.p7) v(xdll.p8) v(xdll.p9) v(xdll.p10) v(xdll.p11) v(xdll.p12) v(xdll.p13) v(xdll.p14) v(xdll.p15) v(xdll.p16)
tran 2p $&tstop 0 10p
wrdata taps.txt v(ref) v(vctrl) v(xdll.p0) v(xdll.p1) v(xdll.p2) v(xdll.p3) v(xdll.p4) v(xdll.p5) v(xdll.p6) v(xdll.p7) v(xdll.p8) v(xdll.p9) v(xdll.p10) v(xdll.p11) v(xdll.p12) v(xdll.p13) v(xdll.p14) v(xdll.p15) v(xdll.p16)
.endc
.end
