* weaveedge ripple bench: closed dll under a 30 mV, 50 MHz square supply ripple

.include "$ROOT/design/dll.spice"
.include "$ROOT/benches/dll_loads.inc"
.param vstart=0.6

* ripple from 20 ns, 100 ps edges
vsupply vdd 0 pulse({vdd-0.015} {vdd+0.015} 20n 100p 100p 9.9n 20n)
* bias current from its own supply, so vsupply carries the macro alone
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
vref ref_source 0 pulse(0 {vdd} 0.5n 40p 40p 440p 960p)
rref ref_source ref 50
ven en_source 0 {vdd}
ren en_source en 50
varm arm_source 0 {vdd}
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
save v(ref) v(xdll.p15)
tran 2p 80n 0 10p
wrdata ripple.txt v(ref) v(xdll.p15)
.endc
.end
