* weaveedge pulse path bench: firing flops, gate flops, edge combiner, predrivers and h-bridge behind the tap buffers

.param per=960p tap=60p tstart=0.5n edge=60p
.option method=gear reltol=1e-4

* the ideal taps have no rail skew, so the tap buffers, sized for the line's skew, leave every term
* window here about 15 ps wider than in the macro, and lobes can merge that the fire-line bench keeps apart
.include "$ROOT/benches/ideal_taps.inc"

* controls, launched 100 ps before the tap 0 edge
* triggers in cycles 1, 3, 5 and 7 fire cycles 2, 4, 6 and 8 (pol 1 high, pol 0 high, pol 1 low, pol 0 low)
* pol and range_hi change inside every firing cycle and must wait for the next trigger
vtrig trig_s 0 pwl(0 0 {tstart+1*per-120p} 0 {tstart+1*per-80p} {vdd} {tstart+2*per-120p} {vdd} {tstart+2*per-80p} 0 {tstart+3*per-120p} 0 {tstart+3*per-80p} {vdd} {tstart+4*per-120p} {vdd} {tstart+4*per-80p} 0
+ {tstart+5*per-120p} 0 {tstart+5*per-80p} {vdd} {tstart+6*per-120p} {vdd} {tstart+6*per-80p} 0 {tstart+7*per-120p} 0 {tstart+7*per-80p} {vdd} {tstart+8*per-120p} {vdd} {tstart+8*per-80p} 0)
vpol pol_s 0 pwl(0 {vdd} {tstart+2*per-120p} {vdd} {tstart+2*per-80p} 0 {tstart+4*per-120p} 0 {tstart+4*per-80p} {vdd} {tstart+6*per-120p} {vdd} {tstart+6*per-80p} 0 {tstart+8*per-120p} 0 {tstart+8*per-80p} {vdd})
vrange range_s 0 pwl(0 {vdd} {tstart+4*per-120p} {vdd} {tstart+4*per-80p} 0 {tstart+8*per-120p} 0 {tstart+8*per-80p} {vdd})
ven en_s 0 pwl(0 0 0.2n 0 0.24n {vdd})
rtrig trig_s trig 50
rpol pol_s pol 50
rrange range_s range_hi 50
ren en_s en 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(pb1) v(pb2) v(nb1) v(nb2) v(dp) v(dn) v(t1) v(t14) v(c2) v(c15) v(gate_b1) v(gate_b14) v(kn1) v(ck4) v(fire_early) v(fire_late) v(pu_b) v(pol_q) v(range_q) i(vwin) i(vec) i(vpre) i(vbrg)
tran 1p 9.5n 0 2p
let vd = v(outp)-v(outn)
let iwin = -i(vwin)
let iec = -i(vec)
let ipre = -i(vpre)
let ibrg = -i(vbrg)
wrdata pulse_path.txt vd v(pb1) v(pb2) v(nb1) v(nb2) v(dp) v(dn) v(t1) v(t14) v(c2) v(c15) v(gate_b1) v(gate_b14) v(kn1) v(ck4) v(fire_early) v(fire_late) v(pu_b) v(pol_q) v(range_q) iwin iec ipre ibrg
.endc
.end
