delay line open loop with its control, receiver and tap buffers

vsupply vdd 0 {vdd}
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

xline lin_p lin_n vcn vcp p0 n0 p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd 0 delay_line

* each tap buffer with the loads it has in the macro
.subckt tap_load tap vdd vss
xbuf tap vss eck tck vdd vss tap_buffer
xec1 vss eck vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xec2 vss eck vss vss sg13_lv_nmos w=7u l=0.13u ng=2
xckn vss tck vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xckp vdd tck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
cwire_e eck vss 4f
cwire_t tck vss 4f
.ends tap_load

* tap buffers on both rails and on the line input
xtap_p0 p0 vdd 0 tap_load
xtap_n0 n0 vdd 0 tap_load
xtap_p1 p1 vdd 0 tap_load
xtap_n1 n1 vdd 0 tap_load
xtap_p2 p2 vdd 0 tap_load
xtap_n2 n2 vdd 0 tap_load
xtap_p3 p3 vdd 0 tap_load
xtap_n3 n3 vdd 0 tap_load
xtap_p4 p4 vdd 0 tap_load
xtap_n4 n4 vdd 0 tap_load
xtap_p5 p5 vdd 0 tap_load
xtap_n5 n5 vdd 0 tap_load
xtap_p6 p6 vdd 0 tap_load
xtap_n6 n6 vdd 0 tap_load
xtap_p7 p7 vdd 0 tap_load
xtap_n7 n7 vdd 0 tap_load
xtap_p8 p8 vdd 0 tap_load
xtap_n8 n8 vdd 0 tap_load
xtap_p9 p9 vdd 0 tap_load
xtap_n9 n9 vdd 0 tap_load
xtap_p10 p10 vdd 0 tap_load
xtap_n10 n10 vdd 0 tap_load
xtap_p11 p11 vdd 0 tap_load
xtap_n11 n11 vdd 0 tap_load
xtap_p12 p12 vdd 0 tap_load
xtap_n12 n12 vdd 0 tap_load
xtap_p13 p13 vdd 0 tap_load
xtap_n13 n13 vdd 0 tap_load
xtap_p14 p14 vdd 0 tap_load
xtap_n14 n14 vdd 0 tap_load
xtap_p15 p15 vdd 0 tap_load
xtap_n15 n15 vdd 0 tap_load
xtap_p16 p16 vdd 0 tap_load
xtap_n16 n16 vdd 0 tap_load
xtap_in lin_p vdd 0 tap_load
xtap_in_dummy lin_n vdd 0 tap_load

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd ref vsupply#branch p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16

* nominal supply
op
let vnom_op = v(vdd)
set vnom_text = $&vnom_op
destroy all
let vnom = $vnom_text
let hv = vnom / 2
let target = 960e-12
let lo = 0.3
let hi = vnom
let dlo = 1
let dhi = 0
let vtry = 0
let vlock = 0
let dl_ps = 0
let smin_ps = 0
let smax_ps = 0
let power = 0
let tup_keep = 0
let sens = 0

* bracket the lock voltage, five halvings, then two interpolations
* the line delay falls with vctrl; a failed measure counts as too slow
let step = 0
while step < 7
  if step < 5
    let vtry = 0.5 * (lo + hi)
  else
    if dlo < 0.5
      let vtry = lo + (hi - lo) * (dlo - target) / (dlo - dhi)
    else
      let vtry = 0.5 * (lo + hi)
    end
  end
  alter vctl dc = $&vtry
  tran 2p 2.4n
  let dl = 1
  meas tran dl trig v(p0) val=$&hv rise=2 targ v(p16) val=$&hv rise=2
  if dl > target
    let lo = vtry
    let dlo = dl
  else
    let hi = vtry
    let dhi = dl
  end
  destroy all
  let step = step + 1
end
if dlo < 0.5
  let vlock = lo + (hi - lo) * (dlo - target) / (dlo - dhi)
else
  let vlock = 0.5 * (lo + hi)
end

* taps at the lock voltage
alter vctl dc = $&vlock
tran 2p 2.4n
let dl = 1
meas tran dl trig v(p0) val=$&hv rise=2 targ v(p16) val=$&hv rise=2
let smin = 1
let smax = 0
let k = 1
while k <= 16
  let km = k - 1
  let tk = 0
  let tm = 1
  meas tran tk when v(p$&k)=$&hv rise=2
  meas tran tm when v(p$&km)=$&hv rise=2
  let gap = tk - tm
  if gap < smin
    let smin = gap
  end
  if gap > smax
    let smax = gap
  end
  let k = k + 1
end
let tref = 1
meas tran tref when v(ref)=$&hv rise=2
let tend = tref + 960e-12
meas tran iavg avg vsupply#branch from=$&tref to=$&tend
let power = -1e3 * vnom * iavg
let dl_ps = 1e12 * dl
let smin_ps = 1e12 * smin
let smax_ps = 1e12 * smax
destroy all

* ck15 edge against ref at plus and minus 15 mV
let vup = vnom + 0.015
alter vsupply dc = $&vup
tran 2p 2.4n
let tup = 0
meas tran tup trig v(ref) val=$&hv rise=2 targ v(p15) val=$&hv rise=2
let tup_keep = tup
destroy all
let vdown = vnom - 0.015
alter vsupply dc = $&vdown
tran 2p 2.4n
let tdown = 0
meas tran tdown trig v(ref) val=$&hv rise=2 targ v(p15) val=$&hv rise=2
let sens = 1e12 * (tup_keep - tdown) / 30

echo "vctrl_lock_v = $&vlock"
echo "line_delay_ps = $&dl_ps"
echo "spacing_min_ps = $&smin_ps"
echo "spacing_max_ps = $&smax_ps"
echo "ck15_vdd_sensitivity_ps_per_mv = $&sens"
echo "power_mw = $&power"
.endc
.end
