* weaveedge fire disable bench: a sampled trigger is cancelled by en, then a normal trigger fires

.param per=960p tap=60p tstart=0.5n edge=40p
.option method=gear reltol=1e-4

* supplies per block group
vbench vddb 0 {vdd}
vwin vddw 0 {vdd}
vec vdde 0 {vdd}
vpre vddp 0 {vdd}
vbrg vddh 0 {vdd}

* tap drivers, the tap buffer's gated ec copy scaled up for edges of about 30 ps into the ec inputs
.subckt pp_tap in gate_b out vdd vss
xmp1 inb in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmn1 inb in vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmp2 m gate_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmp3 out inb m vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmn2 out inb vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xmn3 out gate_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends

* taps, tap k rising k x 60 ps after the cycle start with 50 % duty
vs1 s1 0 pulse(0 {vdd} {tstart+1*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs1 s1 r1 50
vs2 s2 0 pulse(0 {vdd} {tstart+2*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs2 s2 r2 50
vs4 s4 0 pulse(0 {vdd} {tstart+4*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs4 s4 r4 50
vs6 s6 0 pulse(0 {vdd} {tstart+6*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs6 s6 r6 50
vs8 s8 0 pulse(0 {vdd} {tstart+8*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs8 s8 r8 50
vs10 s10 0 pulse(0 {vdd} {tstart+10*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs10 s10 r10 50
vs12 s12 0 pulse(0 {vdd} {tstart+12*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs12 s12 r12 50
vs14 s14 0 pulse(0 {vdd} {tstart+14*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs14 s14 r14 50
vs16 s16 0 pulse(0 {vdd} {tstart+16*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs16 s16 r16 50
vsn2 sn2 0 pulse({vdd} 0 {tstart+2*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn2 sn2 rn2 50
vsn4 sn4 0 pulse({vdd} 0 {tstart+4*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn4 sn4 rn4 50
vsn6 sn6 0 pulse({vdd} 0 {tstart+6*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn6 sn6 rn6 50
vsn8 sn8 0 pulse({vdd} 0 {tstart+8*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn8 sn8 rn8 50
vsn10 sn10 0 pulse({vdd} 0 {tstart+10*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn10 sn10 rn10 50
vsn12 sn12 0 pulse({vdd} 0 {tstart+12*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn12 sn12 rn12 50
vsn14 sn14 0 pulse({vdd} 0 {tstart+14*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn14 sn14 rn14 50
vsn15 sn15 0 pulse({vdd} 0 {tstart+15*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rsn15 sn15 rn15 50

* gated ec copies, p rail
xtt1 r1 gate_b t1 vddb 0 pp_tap
xtt2 r2 gate_b t2 vddb 0 pp_tap
xtt4 r4 gate_b t4 vddb 0 pp_tap
xtt6 r6 gate_b t6 vddb 0 pp_tap
xtt8 r8 gate_b t8 vddb 0 pp_tap
xtt10 r10 gate_b t10 vddb 0 pp_tap
xtt12 r12 gate_b t12 vddb 0 pp_tap
xtt14 r14 gate_b t14 vddb 0 pp_tap

* ungated ec copies, n rail
xtc2 rn2 0 c2 vddb 0 pp_tap
xtc4 rn4 0 c4 vddb 0 pp_tap
xtc6 rn6 0 c6 vddb 0 pp_tap
xtc8 rn8 0 c8 vddb 0 pp_tap
xtc10 rn10 0 c10 vddb 0 pp_tap
xtc12 rn12 0 c12 vddb 0 pp_tap
xtc14 rn14 0 c14 vddb 0 pp_tap
xtc15 rn15 0 c15 vddb 0 pp_tap

* clock copies
xtk8 r8 0 ck8 vddb 0 pp_tap
xtk14 r14 0 ck14 vddb 0 pp_tap
xtk16 r16 0 ck16 vddb 0 pp_tap

* controls
* trig is sampled at ck8 of cycle 1, en falls 100 ps later, before the window would open at the end of cycle 1
* en rises again in cycle 4 with the taps running, and the control trigger in cycle 7 fires cycle 8
vtrig trig_s 0 pwl(0 0 {tstart+1*per+80p} 0 {tstart+1*per+120p} {vdd} {tstart+2*per+80p} {vdd} {tstart+2*per+120p} 0
+ {tstart+7*per+80p} 0 {tstart+7*per+120p} {vdd} {tstart+8*per+80p} {vdd} {tstart+8*per+120p} 0)
vpol pol_s 0 {vdd}
vrange range_s 0 {vdd}
ven en_s 0 pwl(0 0 0.2n 0 0.24n {vdd} {tstart+1*per+580p} {vdd} {tstart+1*per+620p} 0 {tstart+4*per+80p} 0 {tstart+4*per+120p} {vdd})
rtrig trig_s trig 50
rpol pol_s pol 50
rrange range_s range_hi 50
ren en_s en 50

* pulse path
xfw ck8 ck14 ck16 trig pol range_hi en gate_b pu_b pol_q range_q vddw 0 fire_window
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
save v(outp) v(outn) v(gate_b) v(pu_b) v(en) v(ck16)
tran 1p 9.7n 0 2p
let vd = v(outp)-v(outn)
wrdata fire_disable.txt vd v(gate_b) v(pu_b) v(en) v(ck16)

* cancelled trigger, from en falling to the control trigger
meas tran cancel_max max vd from=2.05n to=7.85n
meas tran cancel_min min vd from=2.05n to=7.85n
meas tran cancel_pu_min min v(pu_b) from=2.05n to=7.85n
meas tran cancel_gate_min min v(gate_b) from=2.05n to=7.85n
let cancel_vpp_v = cancel_max - cancel_min
echo "cancel_vpp_v = $&cancel_vpp_v"
echo "cancel_pullup_min_v = $&cancel_pu_min"
echo "cancel_gate_min_v = $&cancel_gate_min"

* control trigger, window in cycle 8
meas tran control_max max vd from=8.2n to=9.7n
meas tran control_min min vd from=8.2n to=9.7n
let control_vpp_v = control_max - control_min
echo "control_vpp_v = $&control_vpp_v"

* pull-up hold past the window close
meas tran gate_close when v(gate_b)=0.6 rise=1 from=8.2n to=9.7n
meas tran pullup_off when v(pu_b)=0.6 rise=1 from=8.2n to=9.7n
let pullup_hold_ps = (pullup_off - gate_close)/1p
echo "pullup_hold_ps = $&pullup_hold_ps"
.endc
.end
