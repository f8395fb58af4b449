delay line open loop with its control, receiver and tap buffers

.include "$ROOT/benches/line_open.inc"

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
