* weaveedge open dll: the line with its macro loads at a fixed vctrl, for the model's tap intervals

.include "$ROOT/design/dll.spice"
.include "$ROOT/benches/dll_loads.inc"
.param vctl=0.515

.include "$ROOT/benches/macro_supply.inc"
* en high from the start, so the operating point holds the line running
ven en_source 0 {vdd}
ren en_source en 50
.include "$ROOT/benches/loop_open.inc"

xdll ref en arm preset ibias fire_early fire_late vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd 0 dll

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdll.p0) v(xdll.p1) v(xdll.p2) v(xdll.p3) v(xdll.p4) v(xdll.p5) v(xdll.p6) v(xdll.p7) v(xdll.p8) v(xdll.p9) v(xdll.p10) v(xdll.p11) v(xdll.p12) v(xdll.p13) v(xdll.p14) v(xdll.p15) v(xdll.p16)
tran 2p 2.8n 0 5p
wrdata dll_open.txt v(xdll.p0) v(xdll.p1) v(xdll.p2) v(xdll.p3) v(xdll.p4) v(xdll.p5) v(xdll.p6) v(xdll.p7) v(xdll.p8) v(xdll.p9) v(xdll.p10) v(xdll.p11) v(xdll.p12) v(xdll.p13) v(xdll.p14) v(xdll.p15) v(xdll.p16)
.endc
.end
