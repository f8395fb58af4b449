* pfd_cp: phase detector, charge pump and bias with clock copies from tap buffers

vsup vdd 0 {vdd}
vpump vdd_pump 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
iref vdd_pump ibias 20u

.param tref=960p tfirst=500p tline=760p vpre=0
.param tfb={tfirst+tline} tck8={tfirst+tline/2}

* taps behind 50 ohm with 40 ps edges, then the tap buffers' clock copies
vref ref_src 0 pulse(0 {vdd} {tfirst} 40p 40p 440p {tref})
vfb fb_src 0 pulse(0 {vdd} {tfb} 40p 40p 440p {tref})
vck8 ck8_src 0 pulse(0 {vdd} {tck8} 40p 40p 440p {tref})
rref ref_src ref_tap 50
rfb fb_src fb_tap 50
rck8 ck8_src ck8_tap 50
xbref ref_tap vdd ref_eck ref_ck vdd vss tap_buffer
xbfb fb_tap vdd fb_eck fb_ck vdd vss tap_buffer
xbck8 ck8_tap vdd ck8_eck ck8 vdd vss tap_buffer

* controller outputs with the bridge's 20 ps edges, arm away from any ck8 edge
vpreset preset_src 0 pulse(0 {vpre} 0.2n 20p 20p 2.8n 100n)
varm arm_src 0 pwl(0 0 3.3n 0 3.32n {vdd})
rpreset preset_src preset 50
rarm arm_src arm 50

xbias ibias en nbias vdd_pump vss bias
xpfd ref_ck fb_ck ck8 arm up up_b dn dn_b vdd vss pfd
xpump up up_b dn dn_b preset en nbias vctrl vdd_pump vss charge_pump
xload vctrl en nbias vcn vcp vdd vss delay_control

.param vstart=0.6
.ic v(vctrl)={vstart}

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vctrl) v(up_b) v(dn) v(ck8) v(xpfd.armq) i(vpump) v(xpump.xcore.boost_n) v(xpump.xcore.boost_p)
* line slope near lock at tt, ps/V
let kdl = 600
let cycles = 6

* preset, then arming and the line 200 ps short from vdd
alterparam vpre = 1.2
alterparam tline = 760p
reset
tran 2p 16n
meas tran vctrl_preset_v find v(vctrl) at=3n
meas tran ck8_rise when v(ck8)=0.6 rise=1 td=3.3n
meas tran armq_rise when v(xpfd.armq)=0.6 rise=1 td=3.3n
meas tran armq_early when v(xpfd.armq)=0.6 rise=1
meas tran dn_first when v(dn)=0.6 rise=1
let arm_ps = (armq_rise - ck8_rise)*1e12
let arm_early_ps = (armq_rise - armq_early)*1e12
echo "vctrl_preset_v = $&vctrl_preset_v"
echo "arm_after_ck8_ps = $&arm_ps"
echo "arm_spurious_ps = $&arm_early_ps"
let first_ns = dn_first*1e9
echo "first_dn_ns = $&first_ns"
destroy all

* the same line from the lock voltage
alterparam vpre = 0
alterparam tline = 760p
reset
tran 2p 16n
meas tran dn_r when v(dn)=0.6 rise=1 td=8.5n
meas tran dn_f when v(dn)=0.6 fall=1 td=$&dn_r
let dn_w = dn_f - dn_r
meas tran up_r when v(up_b)=0.6 fall=1 td=8.5n
meas tran up_f when v(up_b)=0.6 rise=1 td=$&up_r
let up_w = up_f - up_r
meas tran v1 find v(vctrl) at=8.68n
meas tran v2 find v(vctrl) at=14.44n
meas tran ipump avg i(vpump) from=8.68n to=14.44n
let step_dn_mv = (v2 - v1)/cycles*1e3
let gain_dn = -step_dn_mv/1e3/((dn_w - up_w)*1e12)*kdl
let w = dn_w*1e12
echo "dn_width_ps = $&w"
let w = up_w*1e12
echo "reset_width_dn_case_ps = $&w"
echo "vctrl_step_dn_mv = $&step_dn_mv"
echo "loop_gain_dn = $&gain_dn"
let p = -ipump*1.2e3 + 20e-6*1.2e3
echo "pump_bias_power_mw = $&p"
destroy all

* line 100 ps long
alterparam tline = 1060p
reset
tran 2p 16n
meas tran dn_r when v(dn)=0.6 rise=1 td=8.5n
meas tran dn_f when v(dn)=0.6 fall=1 td=$&dn_r
let dn_w = dn_f - dn_r
meas tran up_r when v(up_b)=0.6 fall=1 td=8.5n
meas tran up_f when v(up_b)=0.6 rise=1 td=$&up_r
let up_w = up_f - up_r
meas tran v1 find v(vctrl) at=8.68n
meas tran v2 find v(vctrl) at=14.44n
let step_up_mv = (v2 - v1)/cycles*1e3
let gain_up = step_up_mv/1e3/((up_w - dn_w)*1e12)*kdl
let w = up_w*1e12
echo "up_width_ps = $&w"
let w = dn_w*1e12
echo "reset_width_up_case_ps = $&w"
echo "vctrl_step_up_mv = $&step_up_mv"
echo "loop_gain_up = $&gain_up"
destroy all

* boost dead zone, from a pulse 400 ps longer than the other on each side
alterparam tline = 560p
reset
tran 2p 16n
meas tran dn_r when v(dn)=0.6 rise=1 td=8.5n
meas tran dn_f when v(dn)=0.6 fall=1 td=$&dn_r
meas tran up_r when v(up_b)=0.6 fall=1 td=8.5n
meas tran up_f when v(up_b)=0.6 rise=1 td=$&up_r
meas tran bn_r when v(xpump.xcore.boost_n)=0.6 rise=1 td=8.5n
meas tran bn_f when v(xpump.xcore.boost_n)=0.6 fall=1 td=$&bn_r
let dead = ((dn_f - dn_r) - (up_f - up_r) - (bn_f - bn_r))*1e12
echo "boost_dead_zone_dn_ps = $&dead"
destroy all

alterparam tline = 1360p
reset
tran 2p 16n
meas tran dn_r when v(dn)=0.6 rise=1 td=8.5n
meas tran dn_f when v(dn)=0.6 fall=1 td=$&dn_r
meas tran up_r when v(up_b)=0.6 fall=1 td=8.5n
meas tran up_f when v(up_b)=0.6 rise=1 td=$&up_r
meas tran bp_r when v(xpump.xcore.boost_p)=0.6 fall=1 td=8.5n
meas tran bp_f when v(xpump.xcore.boost_p)=0.6 rise=1 td=$&bp_r
let dead = ((up_f - up_r) - (dn_f - dn_r) - (bp_f - bp_r))*1e12
echo "boost_dead_zone_up_ps = $&dead"
destroy all

* pump step per ps of pulse difference near aligned edges, at mid range
alterparam vstart = 0.65
alterparam tline = 1000p
reset
tran 2p 16n
meas tran v1 find v(vctrl) at=8.68n
meas tran v2 find v(vctrl) at=14.44n
let step = (v2 - v1)/cycles*1e3
set step_late = "$&step"
destroy all
alterparam tline = 920p
reset
tran 2p 16n
meas tran v1 find v(vctrl) at=8.68n
meas tran v2 find v(vctrl) at=14.44n
let step = ($step_late - (v2 - v1)/cycles*1e3)/80
set step_per_ps = "$&step"
echo "pump_step_mv_per_ps = $step_per_ps"
destroy all

* aligned edges over the lock range of the four corners
* the static error is the offset at which the pump step cancels the drift, positive with the
* line long
alterparam tline = 960p
set worst = 0
foreach level 45 55 65 75 85
  alterparam vstart = 0.$level
  reset
  tran 2p 16n
  meas tran v1 find v(vctrl) at=8.68n
  meas tran v2 find v(vctrl) at=14.44n
  let drift_mv = (v2 - v1)/cycles*1e3
  let error_ps = -drift_mv/$step_per_ps
  echo "vctrl_drift_aligned_0p{$level}_mv = $&drift_mv"
  echo "static_error_0p{$level}_ps = $&error_ps"
  if abs(error_ps) > abs($worst)
    set worst = "$&error_ps"
  end
  destroy all
end
echo "static_error_worst_ps = $worst"
.endc
.end
