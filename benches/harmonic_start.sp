* harmonic_start: dll started from its longest line after a half-rate reference

.include "$ROOT/design/dll.spice"
.include "$ROOT/design/controller.spice"

.param tstep=26.88n

vsupply vdd 0 {vdd}
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u

* reference at half rate (1920 ps, 50% duty) until tstep, then 960 ps
* the half-rate cycles pull the loop toward twice the period, which the line cannot reach at tt,
* so the run after tstep starts from the long end of the line
* three pulse trains in series: vslow, a negative train that cuts the slow pulses to 480 ps
* after tstep, and the odd pulses; the cut edges coincide with the slow falling edges
vslow ref_a 0 pulse(0 {vdd} 0.5n 40p 40p 920p 1920p)
vcut ref_b ref_a pulse(0 {-vdd} {tstep+0.98n} 40p 40p 440p 1920p)
vodd ref_source ref_b pulse(0 {vdd} {tstep+1.46n} 40p 40p 440p 1920p)
rref ref_source ref 50

ven en_source 0 {vdd}
ren en_source en 50
vrstn rstn_source 0 pwl(0 0 2n 0 2.04n {vdd})
rrstn rstn_source rst_n 50

* the fire window is left out, and fire_early and fire_late at 0 hold every gated ec copy low
xdll ref en arm preset ibias 0 0 vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd 0 dll
xlock ckin tck1 tck8 tck16 early late harmonic vdd 0 lock_detector
xdivider tck0 en clk_ctl vdd 0 clock_divider
xctl clk_ctl en rst_n early late harmonic preset arm lock_in vdd 0 controller
xlock_pin lock_in lock vdd 0 lock_driver
cpin lock 0 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(xdll.p0) v(xdll.p8) v(vctrl) v(arm) v(lock_in) v(harmonic)
tran 10p 75n
let tstep = 26.88e-9
let tstop = 75e-9

* half rate, lock and line delay at the step
meas tran t_arm when v(arm)=0.6 rise=1
let t_first_lock = -1
meas tran t_first_lock when v(lock_in)=0.6 rise=1
let x = (t_first_lock - t_arm)/1.92e-9
echo "slow_lock_after_arm_cycles = $&x"
meas tran t0 when v(xdll.p0)=0.6 rise=1 td=$&tstep
meas tran t8 when v(xdll.p8)=0.6 rise=1 td=$&t0
meas tran vctrl_step_v find v(vctrl) at=$&tstep
let x = 2*(t8 - t0)/0.96e-9
echo "step_delay_periods = $&x"
echo "vctrl_step_v = $&vctrl_step_v"

* restarts, each one an arm fall
let restarts = 0
let t_restart = -1
foreach n 1 2 3 4
  let t_fall = -1
  meas tran t_fall when v(arm)=0.6 fall=$n
  if t_fall > 0
    let restarts = restarts + 1
    if t_restart < 0
      let t_restart = t_fall
    end
  end
end
echo "restarts = $&restarts"
let x = (t_restart - tstep)/1.92e-9
echo "restart_after_step_cycles = $&x"

* lock on the fundamental
let t_lock = -1
meas tran t_lock when v(lock_in)=0.6 rise=last
let x = (t_lock - tstep)/0.96e-9
echo "lock_cycles = $&x"
let x = (t_lock - t_restart)/0.96e-9
echo "lock_after_restart_cycles = $&x"
let td = tstop - 3e-9
meas tran t0 when v(xdll.p0)=0.6 rise=1 td=$&td
meas tran t8 when v(xdll.p8)=0.6 rise=1 td=$&t0
meas tran vctrl_final_v find v(vctrl) at=$&tstop
meas tran harmonic_final find v(harmonic) at=$&tstop
let x = 2*(t8 - t0)/0.96e-9
echo "final_delay_periods = $&x"
echo "vctrl_final_v = $&vctrl_final_v"
echo "harmonic_final_v = $&harmonic_final"
