* edge combiner term bench: the 60 ps end terms (t14 with c15 on pb2, and its twin t1 with c2 on nb1)
* behind tap buffers, with both predrivers hanging on the four nodes as in design/weaveedge.spice

.param per=960p tap=60p tstart=0.3n edge=60p

* the surrounding blocks are the project's schematics, not cells of this configuration
.include "$ROOT/design/tap_buffer.spice"
.include "$ROOT/design/predriver.spice"

* pull-ups on as in a firing cycle; pol_q high, so each predriver takes its own branch
vsup vdd 0 {vdd}
vhalf half 0 {vdd/2}
vpu pu_b 0 0
vpol pol_q 0 {vdd}

* taps 1, 2, 14 and 15 of one firing cycle, as in benches/ideal_taps.inc, through ungated tap buffers
* (the c copies are fed the inverted tap); the other terms are off with their t tap low, and c8 high
* keeps xmpu5 off as it is from ck1 to ck2'
vs1 s1 0 pulse(0 {vdd} {tstart+1*tap-edge/2} {edge} {edge} {per/2-edge} {per})
vs14 s14 0 pulse(0 {vdd} {tstart+14*tap-edge/2} {edge} {edge} {per/2-edge} {per})
vsn2 sn2 0 pulse({vdd} 0 {tstart+2*tap-edge/2} {edge} {edge} {per/2-edge} {per})
vsn15 sn15 0 pulse({vdd} 0 {tstart+15*tap-edge/2} {edge} {edge} {per/2-edge} {per})
rs1 s1 r1 1k
rs14 s14 r14 1k
rsn2 sn2 rn2 1k
rsn15 sn15 rn15 1k
xbt1 r1 0 t1 k1 vdd 0 tap_buffer
xbt14 r14 0 t14 k14 vdd 0 tap_buffer
xbc2 rn2 0 c2 kn2 vdd 0 tap_buffer
xbc15 rn15 0 c15 kn15 vdd 0 tap_buffer
vidle_t t_off 0 0
vidle_c c_on 0 {vdd}

xdut t1 t_off t_off t_off t_off t_off t_off t14 c2 c_on c_on c_on c_on c_on c_on c15 pu_b pb1 pb2 nb1 nb2 vdd 0 edge_combiner
xpredriver_p pb2 pb1 nb1 nb2 pol_q dp vdd 0 predriver
xpredriver_n nb1 nb2 pb2 pb1 pol_q dn vdd 0 predriver
* each predriver drives one bank of seven bridge segments, about 200 fF
cdp dp 0 200f
cdn dn 0 200f

.control
set num_threads=1
tran 1p 2.2n 0 1p
* time below half the supply (the predriver's first gates switch near 0.6 V at 1.2 V)
* pb2 dips in the window ck14 to ck15', nb1 in ck1 to ck2'
meas tran pb2_down when v(pb2)=v(half) fall=1 from=1.1n to=2.2n
meas tran pb2_up when v(pb2)=v(half) rise=1 from=1.1n to=2.2n
meas tran nb1_down when v(nb1)=v(half) fall=1 from=0.2n to=1.1n
meas tran nb1_up when v(nb1)=v(half) rise=1 from=0.2n to=1.1n
meas tran pb2_min_v min v(pb2) from=1.1n to=2.2n
meas tran nb1_min_v min v(nb1) from=0.2n to=1.1n
let pb2_dip_ps = (pb2_up - pb2_down)/1p
let nb1_dip_ps = (nb1_up - nb1_down)/1p
echo "pb2_dip_ps = $&pb2_dip_ps"
echo "nb1_dip_ps = $&nb1_dip_ps"
.endc
.end
