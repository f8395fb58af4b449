* weaveedge fire disable bench: a sampled trigger is cancelled by en, then a normal trigger fires

.param per=960p tap=60p tstart=0.5n edge=60p

.include "$ROOT/benches/ideal_taps.inc"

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(gate_b1) v(gate_b14) v(pu_b) v(en) v(c15) v(fire_early)
tran 2p 10.2n 0 5p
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
meas tran control_max max vd from=8.2n to=10.2n
meas tran control_min min vd from=8.2n to=10.2n
let control_vpp_v = control_max - control_min
echo "control_vpp_v = $&control_vpp_v"

* pull-up hold past ck15 of the firing cycle
meas tran last_term when v(c15)=0.6 fall=1 from=8.6n to=10.2n
meas tran pullup_off when v(pu_b)=0.6 rise=1 from=8.6n to=10.2n
let pullup_hold_ps = (pullup_off - last_term)/1p
echo "pullup_hold_ps = $&pullup_hold_ps"
.endc
.end
