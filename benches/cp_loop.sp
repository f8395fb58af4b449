* cp_loop: open-loop ac of the charge pump buffer with its real load

vsup vdd 0 {vdd}
vgnd vss 0 0
ven en 0 {vdd}
iref vdd ibias 20u

* pump idle, both currents steered into the dummy node
vup up 0 0
vupb up_b 0 {vdd}
vdn dn 0 0
vdnb dn_b 0 {vdd}
vpre preset 0 0

xbias ibias en nbias vdd vss bias
xcore up up_b dn dn_b preset en nbias vctrl dummy pbias vdd vss charge_pump_core
xbuffer vctrl fb dummy en nbias pbias vdd vss charge_pump_buffer

* vctrl held at the lock voltage
vlock vctrl 0 0.6

* loop break: closed at dc, open at ac
lbreak dummy fb 1t
cbreak fb inject 1t
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save v(dummy) v(fb) v(vctrl)
foreach vl 0.6 0.35 0.8
  alter vlock dc = $vl
  op
  let offset = (v(dummy) - v(vctrl))*1e3
  set offset = "$&offset"
  ac dec 40 1k 100g
  let t = -v(dummy)/v(fb)
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf_hz when tmag=0 fall=1
  meas ac ph_ugf find tph when tmag=0 fall=1
  meas ac dc_gain_db find tmag at=1k
  let pm = 180 + ph_ugf
  if $vl = 0.6
    echo "phase_margin_deg = $&pm"
    let ug = ugf_hz/1e6
    echo "unity_gain_mhz = $&ug"
    echo "buffer_dc_gain_db = $&dc_gain_db"
    echo "buffer_offset_mv = $offset"
  else
    echo "check at vctrl $vl: pm $&pm deg, ugf $&ugf_hz Hz, dc gain $&dc_gain_db dB, offset $offset mV"
  end
  destroy all
end
.endc
.end
