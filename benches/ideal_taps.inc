* ideal taps through the line's tap buffers and gate flops into the pulse path, for the pulse-path benches
* the deck sets per, tap, tstart and edge, and drives trig, pol, range_hi and en

* supplies per block group
vbench vddb 0 {vdd}
vwin vddw 0 {vdd}
vec vdde 0 {vdd}
vpre vddp 0 {vdd}
vbrg vddh 0 {vdd}

* taps, tap k rising k x 60 ps after the cycle start with 50 % duty
* 60 ps ramps through 1 kohm stand in for a loaded delay-stage output
vs1 s1 0 pulse(0 {vdd} {tstart+1*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs1 s1 r1 1k
vs2 s2 0 pulse(0 {vdd} {tstart+2*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs2 s2 r2 1k
vs4 s4 0 pulse(0 {vdd} {tstart+4*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs4 s4 r4 1k
vs6 s6 0 pulse(0 {vdd} {tstart+6*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs6 s6 r6 1k
vs8 s8 0 pulse(0 {vdd} {tstart+8*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs8 s8 r8 1k
vs10 s10 0 pulse(0 {vdd} {tstart+10*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs10 s10 r10 1k
vs12 s12 0 pulse(0 {vdd} {tstart+12*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs12 s12 r12 1k
vs14 s14 0 pulse(0 {vdd} {tstart+14*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs14 s14 r14 1k
vsn1 sn1 0 pulse({vdd} 0 {tstart+1*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn1 sn1 rn1 1k
vsn2 sn2 0 pulse({vdd} 0 {tstart+2*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn2 sn2 rn2 1k
vsn4 sn4 0 pulse({vdd} 0 {tstart+4*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn4 sn4 rn4 1k
vsn6 sn6 0 pulse({vdd} 0 {tstart+6*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn6 sn6 rn6 1k
vsn8 sn8 0 pulse({vdd} 0 {tstart+8*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn8 sn8 rn8 1k
vsn10 sn10 0 pulse({vdd} 0 {tstart+10*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn10 sn10 rn10 1k
vsn12 sn12 0 pulse({vdd} 0 {tstart+12*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn12 sn12 rn12 1k
vsn14 sn14 0 pulse({vdd} 0 {tstart+14*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn14 sn14 rn14 1k
vsn15 sn15 0 pulse({vdd} 0 {tstart+15*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn15 sn15 rn15 1k

* tap buffers as in the line, each gated ec copy with its own gate flop on the complement clock copy
xbt1 r1 gate_b1 t1 k1 vddb 0 tap_buffer
xbt2 r2 gate_b2 t2 ck2 vddb 0 tap_buffer
xbt4 r4 gate_b4 t4 ck4 vddb 0 tap_buffer
xbt6 r6 gate_b6 t6 k6 vddb 0 tap_buffer
xbt8 r8 gate_b8 t8 k8 vddb 0 tap_buffer
xbt10 r10 gate_b10 t10 ck10 vddb 0 tap_buffer
xbt12 r12 gate_b12 t12 k12 vddb 0 tap_buffer
xbt14 r14 gate_b14 t14 k14 vddb 0 tap_buffer
xbc1 rn1 vddb en1 kn1 vddb 0 tap_buffer
xbc2 rn2 0 c2 kn2 vddb 0 tap_buffer
xbc4 rn4 0 c4 kn4 vddb 0 tap_buffer
xbc6 rn6 0 c6 kn6 vddb 0 tap_buffer
xbc8 rn8 0 c8 kn8 vddb 0 tap_buffer
xbc10 rn10 0 c10 kn10 vddb 0 tap_buffer
xbc12 rn12 0 c12 kn12 vddb 0 tap_buffer
xbc14 rn14 0 c14 kn14 vddb 0 tap_buffer
xbc15 rn15 0 c15 kn15 vddb 0 tap_buffer
xgate1 fire_early kn1 en gate_b1 vddw 0 tap_gate_delayed
xgate2 fire_early kn2 en gate_b2 vddw 0 tap_gate
xgate4 fire_early kn4 en gate_b4 vddw 0 tap_gate
xgate6 fire_early kn6 en gate_b6 vddw 0 tap_gate
xgate8 fire_early kn8 en gate_b8 vddw 0 tap_gate
xgate10 fire_late kn10 en gate_b10 vddw 0 tap_gate
xgate12 fire_late kn12 en gate_b12 vddw 0 tap_gate
xgate14 fire_late kn14 en gate_b14 vddw 0 tap_gate

* pulse path
xfw ck2 ck4 ck10 trig pol range_hi en fire_early fire_late pu_b pol_q range_q vddw 0 fire_window
xec t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 pu_b pb1 pb2 nb1 nb2 vdde 0 edge_combiner
xprep pb2 pb1 nb1 nb2 pol_q dp vddp 0 predriver
xpren nb1 nb2 pb2 pb1 pol_q dn vddp 0 predriver
xhb dp dn range_q en outp outn vddh 0 hbridge

* antenna and pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
