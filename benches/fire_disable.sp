* weaveedge fire disable bench: a sampled trigger is cancelled by en, then a normal trigger fires

.param per=960p tap=60p tstart=0.5n edge=60p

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
xgate1 fire_early kn1 en gate_b1 vddw 0 tap_gate
xgate2 fire_early kn2 en gate_b2 vddw 0 tap_gate
xgate4 fire_early kn4 en gate_b4 vddw 0 tap_gate
xgate6 fire_early kn6 en gate_b6 vddw 0 tap_gate
xgate8 fire_early kn8 en gate_b8 vddw 0 tap_gate
xgate10 fire_late kn10 en gate_b10 vddw 0 tap_gate
xgate12 fire_late kn12 en gate_b12 vddw 0 tap_gate
xgate14 fire_late kn14 en gate_b14 vddw 0 tap_gate

* controls
* trig is sampled at ck4 of cycle 1 and en falls at 580 ps into that cycle, before the firing cycle 2
* en rises again in cycle 4 with the taps running, and the control trigger in cycle 7 fires cycle 8
vtrig trig_s 0 pwl(0 0 {tstart+1*per-120p} 0 {tstart+1*per-80p} {vdd} {tstart+2*per-120p} {vdd} {tstart+2*per-80p} 0
+ {tstart+7*per-120p} 0 {tstart+7*per-80p} {vdd} {tstart+8*per-120p} {vdd} {tstart+8*per-80p} 0)
vpol pol_s 0 {vdd}
vrange range_s 0 {vdd}
ven en_s 0 pwl(0 0 0.2n 0 0.24n {vdd} {tstart+1*per+580p} {vdd} {tstart+1*per+620p} 0 {tstart+4*per+80p} 0 {tstart+4*per+120p} {vdd})
rtrig trig_s trig 50
rpol pol_s pol 50
rrange range_s range_hi 50
ren en_s en 50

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(gate_b1) v(gate_b14) v(pu_b) v(en) v(c15) v(fire_early)
tran 2p 9.7n 0 5p
let vd = v(outp)-v(outn)
wrdata fire_disable.txt vd v(gate_b1) v(gate_b14) v(pu_b) v(en) v(c15) v(fire_early)

* cancelled trigger, from en falling to the control trigger
* the pull-up and gate figures start once the clear has settled and stop before the control trigger is sampled
meas tran cancel_max max vd from=2.05n to=7.85n
meas tran cancel_min min vd from=2.05n to=7.85n
meas tran cancel_pu_min min v(pu_b) from=2.6n to=7.3n
meas tran cancel_gate_min min v(gate_b1) from=2.6n to=7.3n
let cancel_vpp_v = cancel_max - cancel_min
echo "cancel_vpp_v = $&cancel_vpp_v"
echo "cancel_pullup_min_v = $&cancel_pu_min"
echo "cancel_gate_min_v = $&cancel_gate_min"

* control trigger, firing cycle 8
meas tran control_max max vd from=8.2n to=9.7n
meas tran control_min min vd from=8.2n to=9.7n
let control_vpp_v = control_max - control_min
echo "control_vpp_v = $&control_vpp_v"

* pull-up hold past ck15 of the firing cycle
meas tran last_term when v(c15)=0.6 fall=1 from=8.6n to=9.7n
meas tran pullup_off when v(pu_b)=0.6 rise=1 from=8.6n to=9.7n
let pullup_hold_ps = (pullup_off - last_term)/1p
echo "pullup_hold_ps = $&pullup_hold_ps"
.endc
.end
