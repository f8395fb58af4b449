delay line open loop at least and full control

.include "$ROOT/benches/line_open.inc"

.control
set num_threads=1
save vdd p0 p16
op
let vnom_op = v(vdd)
set vnom_text = $&vnom_op
destroy all

* least control, vctrl at 0, so the line is at its longest
alter vctl dc = 0
tran 2p 4.6n
let hv = $vnom_text / 2
meas tran least_line trig v(p0) val=$&hv rise=2 targ v(p16) val=$&hv rise=2
let least_stage_ps = 1e12 * least_line / 16
let least_periods = least_line / 960e-12
echo "least_stage_ps = $&least_stage_ps"
echo "least_periods = $&least_periods"
destroy all

* full control, vctrl at vdd as under preset
alter vctl dc = $vnom_text
tran 2p 2.4n
let hv = $vnom_text / 2
meas tran full_line trig v(p0) val=$&hv rise=2 targ v(p16) val=$&hv rise=2
let full_stage_ps = 1e12 * full_line / 16
echo "full_stage_ps = $&full_stage_ps"
.endc
.end
