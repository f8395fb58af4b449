* weaveedge taps bench: closed dll from near lock, then open-loop supply steps

.include "$ROOT/design/dll.spice"
.include "$ROOT/benches/dll_loads.inc"
.param vstart=0.6

* closed loop to 40 ns, disarmed at 40 ns, supply stepped +15 mV at 42 ns and -15 mV at 46 ns
vsupply vdd 0 pwl(0 {vdd} 42n {vdd} 42.04n {vdd+0.015} 46n {vdd+0.015} 46.04n {vdd-0.015})
* bias current from its own supply, so vsupply carries the macro alone
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
vref ref_source 0 pulse(0 {vdd} 0.5n 40p 40p 440p 960p)
rref ref_source ref 50
ven en_source 0 {vdd}
ren en_source en 50
varm arm_source 0 pwl(0 {vdd} 40n {vdd} 40.04n 0)
rarm arm_source arm 50
vpreset preset_source 0 0
rpreset preset_source preset 50

xdll ref en arm preset ibias gate_b vctrl ckin tck0 tck1 tck8 tck13 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd 0 dll

.ic v(vctrl)={vstart}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(vctrl) v(xdll.p0) v(xdll.p1) v(xdll.p2) v(xdll.p3) v(xdll.p4) v(xdll.p5) v(xdll.p6) v(xdll.p7) v(xdll.p8) v(xdll.p9) v(xdll.p10) v(xdll.p11) v(xdll.p12) v(xdll.p13) v(xdll.p14) v(xdll.p15) v(xdll.p16)
tran 2p 50n 0 10p
wrdata taps.txt v(ref) v(vctrl) v(xdll.p0) v(xdll.p1) v(xdll.p2) v(xdll.p3) v(xdll.p4) v(xdll.p5) v(xdll.p6) v(xdll.p7) v(xdll.p8) v(xdll.p9) v(xdll.p10) v(xdll.p11) v(xdll.p12) v(xdll.p13) v(xdll.p14) v(xdll.p15) v(xdll.p16)
.endc
.end
