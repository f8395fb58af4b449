loaded delay stage against vctrl

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
ven en_src 0 {vdd}
ren en_src en 1k
vctl vctrl_src 0 {vdd}
rctl vctrl_src vctrl 1k

* reference through 50 ohm, 40 ps edges
vref ref_src 0 pulse(0 {vdd} 100p 40p 40p 440p 960p)
rref ref_src ref 50

xrx ref en lin_p lin_n vdd 0 ref_receiver
xctl vctrl en nbias vcn vcp vdd 0 delay_control

* fixed leg of the delay control from the bias mirror, as in the dll
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
xbias ibias en nbias vdd 0 bias

* five stages, each loaded as in the line
xs0 lin_p lin_n p0 n0 vcn vcp vdd 0 delay_stage
xs1 p0 n0 p1 n1 vcn vcp vdd 0 delay_stage
xs2 p1 n1 p2 n2 vcn vcp vdd 0 delay_stage
xs3 p2 n2 p3 n3 vcn vcp vdd 0 delay_stage
xs4 p3 n3 p4 n4 vcn vcp vdd 0 delay_stage
.include "$ROOT/sizing/tap_load.inc"
xl0p p0 vdd 0 tap_load
xl0n n0 vdd 0 tap_load
xl1p p1 vdd 0 tap_load
xl1n n1 vdd 0 tap_load
xl2p p2 vdd 0 tap_load
xl2n n2 vdd 0 tap_load
xl3p p3 vdd 0 tap_load
xl3n n3 vdd 0 tap_load
xl4p p4 vdd 0 tap_load
xl4n n4 vdd 0 tap_load
xs5 p4 n4 p5 n5 vcn vcp vdd 0 delay_stage

.option method=gear reltol=1e-4
.control
set num_threads=1
save half vctrl p2 p3 n2 n3 vsupply#branch

* full control, vctrl at vdd as under preset
tran 2p 2.3n
let hv = v(half)[0]
meas tran drise trig v(p2) val=$&hv rise=2 targ v(p3) val=$&hv rise=2
meas tran dfall trig v(p2) val=$&hv fall=2 targ v(p3) val=$&hv fall=2
let full = 0.5e12 * (drise + dfall)
let skew = 1e12 * abs(drise - dfall)
echo "stage_delay_full_ps = $&full"
echo "stage_rise_fall_full_ps = $&skew"
destroy all

* least control, vctrl at 0
alter vctl dc = 0
tran 2p 2.3n
let hv = v(half)[0]
meas tran drise trig v(p2) val=$&hv rise=2 targ v(p3) val=$&hv rise=2
meas tran dfall trig v(p2) val=$&hv fall=2 targ v(p3) val=$&hv fall=2
let least = 0.5e12 * (drise + dfall)
let skew = 1e12 * abs(drise - dfall)
echo "stage_delay_least_ps = $&least"
echo "stage_rise_fall_least_ps = $&skew"
destroy all

* short sweep; a failed measure leaves zeros in its row
echo "begin table stage delay against vctrl"
echo "vctrl_v delay_ps rise_ps fall_ps rise_fall_ps"
let worst = 0
foreach vc 0.35 0.45 0.55 0.65 0.8
  alter vctl dc = $vc
  tran 2p 2.3n
  let hv = v(half)[0]
  let drise = 0
  let dfall = 0
  meas tran drise trig v(p2) val=$&hv rise=2 targ v(p3) val=$&hv rise=2
  meas tran dfall trig v(p2) val=$&hv fall=2 targ v(p3) val=$&hv fall=2
  let d = 0.5e12 * (drise + dfall)
  let r = 1e12 * drise
  let f = 1e12 * dfall
  let s = abs(r - f)
  if s > worst
    let worst = s
  end
  echo "$vc $&d $&r $&f $&s"
  destroy all
end
echo "end table"
echo "stage_rise_fall_worst_ps = $&worst"

* knee of the control (R19): with the line at rest the supply current of the deck is the
* control's, and the knee is taken where it reaches 90 % of its value at vctrl = vdd
op
let vn = 2 * v(half)
set vn_text = $&vn
destroy all
dc vctl 0 $vn_text 0.005
let isup = -vsupply#branch
let ifull = isup[length(isup) - 1]
let i90 = 0.9 * ifull
let knee = 0
meas dc knee when isup=$&i90 cross=1
let ifull_ua = 1e6 * ifull
echo "control_current_full_ua = $&ifull_ua"
echo "control_knee90_v = $&knee"
destroy all
.endc
.end
