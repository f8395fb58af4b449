pulse path: fire window, edge combiner, predrivers and h-bridge

.param per=960p tstart=0.5n edge=40p
.option method=gear reltol=1e-4

* supplies, one per block group so each current can be read
vbench vddb 0 {vdd}
vwin vddw 0 {vdd}
vec vdde 0 {vdd}
vpre vddp 0 {vdd}
vbrg vddh 0 {vdd}

* tap copies built like the tap buffer's ec copy at twice its width, so the ec inputs see 30 ps edges
.subckt pp_tap in gate_b out vdd vss
xmp1 inb in vdd vdd sg13_lv_pmos w=2u l=0.13u
xmn1 inb in vss vss sg13_lv_nmos w=1u l=0.13u
xmp2 m gate_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmp3 out inb m vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2 out inb vss vss sg13_lv_nmos w=1u l=0.13u
xmn3 out gate_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends



* taps: tap k rises k x 60 ps after the cycle start, 50 % duty
vs1 s1 0 pulse(0 {vdd} {tstart+1*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs1 s1 r1 50
vs2 s2 0 pulse(0 {vdd} {tstart+2*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs2 s2 r2 50
vs4 s4 0 pulse(0 {vdd} {tstart+4*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs4 s4 r4 50
vs6 s6 0 pulse(0 {vdd} {tstart+6*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs6 s6 r6 50
vs8 s8 0 pulse(0 {vdd} {tstart+8*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs8 s8 r8 50
vs10 s10 0 pulse(0 {vdd} {tstart+10*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs10 s10 r10 50
vs12 s12 0 pulse(0 {vdd} {tstart+12*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs12 s12 r12 50
vs14 s14 0 pulse(0 {vdd} {tstart+14*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs14 s14 r14 50
vs15 s15 0 pulse(0 {vdd} {tstart+15*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs15 s15 r15 50
vs16 s16 0 pulse(0 {vdd} {tstart+16*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rs16 s16 r16 50
vsn2 sn2 0 pulse({vdd} 0 {tstart+2*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn2 sn2 rn2 50
vsn4 sn4 0 pulse({vdd} 0 {tstart+4*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn4 sn4 rn4 50
vsn6 sn6 0 pulse({vdd} 0 {tstart+6*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn6 sn6 rn6 50
vsn8 sn8 0 pulse({vdd} 0 {tstart+8*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn8 sn8 rn8 50
vsn10 sn10 0 pulse({vdd} 0 {tstart+10*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn10 sn10 rn10 50
vsn12 sn12 0 pulse({vdd} 0 {tstart+12*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn12 sn12 rn12 50
vsn14 sn14 0 pulse({vdd} 0 {tstart+14*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn14 sn14 rn14 50
vsn15 sn15 0 pulse({vdd} 0 {tstart+15*60p-edge/2} {edge} {edge} {per/2-edge} {per})
rsn15 sn15 rn15 50

* gated ec copies of the p rail
xtt1 r1 gate_b t1 vddb 0 pp_tap
xtt2 r2 gate_b t2 vddb 0 pp_tap
xtt4 r4 gate_b t4 vddb 0 pp_tap
xtt6 r6 gate_b t6 vddb 0 pp_tap
xtt8 r8 gate_b t8 vddb 0 pp_tap
xtt10 r10 gate_b t10 vddb 0 pp_tap
xtt12 r12 gate_b t12 vddb 0 pp_tap
xtt14 r14 gate_b t14 vddb 0 pp_tap
* ungated ec copies of the n rail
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

* control inputs change 100 ps after the cycle start, through 200 ohm
* trigger cycles 1, 3 and 5 fire cycles 2 (low range), 4 and 6 (high range, pol 0 then 1)
* pol changes inside the cycle 4 window and must only be taken at the cycle 5 trigger
vtrig trig_s 0 pwl(0.000n 0 1.560n 0 1.600n {vdd} 2.520n {vdd} 2.560n 0 3.480n 0 3.520n {vdd} 4.440n {vdd} 4.480n 0 5.400n 0 5.440n {vdd} 6.360n {vdd} 6.400n 0)
vpol pol_s 0 pwl(0.000n 0 4.440n 0 4.480n {vdd})
vrange_hi range_hi_s 0 pwl(0.000n 0 2.520n 0 2.560n {vdd})
ven en_s 0 pwl(0.000n 0 0.200n 0 0.240n {vdd})
rtrig trig_s trig 200
rpol pol_s pol 200
rrange_hi range_hi_s range_hi 200
ren en_s en 200

* pulse path
xfw ck8 ck14 ck16 trig pol range_hi en gate_b pu_b pol_q range_q vddw 0 fire_window
xec t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 pu_b pb nb vdde 0 edge_combiner
xprep pb p vddp 0 predriver
xpren nb n vddp 0 predriver
xhb p n pol_q range_q en outp outn vddh 0 hbridge

* antenna load and pads
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
save v(outp) v(outn) v(gate_b) v(pu_b) v(pb) v(nb) v(t14) v(c15) v(t1) i(vwin) i(vec) i(vpre) i(vbrg) v(vddw) v(pol_q) v(range_q)
tran 1p 15.3n 0 2p
let vd = v(outp)-v(outn)
wrdata pulse_path.txt vd

let per = 960p
let t0 = 0.5n
let ws = t0 + 2*per
let we = t0 + 3*per
meas tran tf_low when vd=-0.1 fall=1 from=$&ws to=$&we
let a = tf_low + 80p
let b = tf_low + 760p
meas tran mx_low max vd from=$&a to=$&b
meas tran mn_low min vd from=$&a to=$&b
let vpp_low = mx_low - mn_low
let delay_low = (tf_low - ws - 60p)/1p
let vabs = abs(vd)
meas tran net_low integ vd from=$&ws to=$&we
meas tran abs_low integ vabs from=$&a to=$&b
let area_low = 100*abs(net_low)/(abs_low/6)
let ws = t0 + 4*per
let we = t0 + 5*per
meas tran tf_high0 when vd=-0.1 fall=1 from=$&ws to=$&we
let a = tf_high0 + 80p
let b = tf_high0 + 760p
meas tran mx_high0 max vd from=$&a to=$&b
meas tran mn_high0 min vd from=$&a to=$&b
let vpp_high0 = mx_high0 - mn_high0
let delay_high0 = (tf_high0 - ws - 60p)/1p
let vabs = abs(vd)
meas tran net_high0 integ vd from=$&ws to=$&we
meas tran abs_high0 integ vabs from=$&a to=$&b
let area_high0 = 100*abs(net_high0)/(abs_high0/6)
let ws = t0 + 6*per
let we = t0 + 7*per
meas tran tf_high1 when vd=0.1 rise=1 from=$&ws to=$&we
let a = tf_high1 + 80p
let b = tf_high1 + 760p
meas tran mx_high1 max vd from=$&a to=$&b
meas tran mn_high1 min vd from=$&a to=$&b
let vpp_high1 = mx_high1 - mn_high1
let delay_high1 = (tf_high1 - ws - 60p)/1p
let vabs = abs(vd)
meas tran net_high1 integ vd from=$&ws to=$&we
meas tran abs_high1 integ vabs from=$&a to=$&b
let area_high1 = 100*abs(net_high1)/(abs_high1/6)
let vpp_high_v = vpp_high0
let ratio_low_high = vpp_low/vpp_high0
echo "vpp_high_v = $&vpp_high0"
echo "vpp_high_pol1_v = $&vpp_high1"
echo "vpp_low_v = $&vpp_low"
echo "ratio_low_high = $&ratio_low_high"
echo "net_area_pol0_pct = $&area_high0"
echo "net_area_pol1_pct = $&area_high1"
echo "path_delay_ps = $&delay_high0"
let ws = t0 + 5*per
let we = t0 + 15*per
meas tran iw avg i(vwin) from=$&ws to=$&we
meas tran ie avg i(vec) from=$&ws to=$&we
meas tran ip avg i(vpre) from=$&ws to=$&we
meas tran ih avg i(vbrg) from=$&ws to=$&we
meas tran vsup avg v(vddw) from=$&ws to=$&we
let pw = -1000*iw*vsup
let pe = -1000*ie*vsup
let pp = -1000*ip*vsup
let ph = -1000*ih*vsup
let power_mw = pw + pe + pp + ph
echo "power_window_mw = $&pw"
echo "power_edge_combiner_mw = $&pe"
echo "power_predrivers_mw = $&pp"
echo "power_hbridge_mw = $&ph"
echo "power_mw = $&power_mw"

.endc
.end
