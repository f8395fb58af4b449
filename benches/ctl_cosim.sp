* ctl_cosim: controller under d_cosim between transistor stages

.include "$ROOT/design/controller.spice"

vsup vdd 0 {vdd}
vgnd vss 0 0

* ck0 behind 50 ohm with 40 ps edges, clock copy, divider
vck0 ck0_src 0 pulse(0 {vdd} 0.5n 40p 40p 440p 960p)
rck0 ck0_src ck0_tap 50
xbck0 ck0_tap vss ck0_eck ck0 vdd vss tap_buffer
xdiv ck0 en clk_ctl vdd vss clock_divider

* stimulus, every change half a reference cycle after a ck0 edge
* 3.86n release, 20.18n window, 39.38n two misses, 43.22n window,
* 64.34n harmonic low for two cycles, 68.18n window, 93.14n en low
ven en_src 0 pwl(0 {vdd} 93.14n {vdd} 93.18n 0)
vrstn rstn_src 0 pwl(0 0 3.86n 0 3.9n {vdd})
vearly early_src 0 pwl(0 0 39.38n 0 39.42n {vdd} 43.22n {vdd} 43.26n 0)
vlate late_src 0 pwl(0 0 20.18n 0 20.22n {vdd})
vharm harm_src 0 pwl(0 0 20.18n 0 20.22n {vdd} 64.34n {vdd} 64.38n 0 68.18n 0 68.22n {vdd})
ren en_src en_in 50
rrstn rstn_src rstn_in 50
rearly early_src early_in 50
rlate late_src late_in 50
rharm harm_src harm_in 50
xben en_in en vdd vss lock_driver
xbrstn rstn_in rst_n vdd vss lock_driver
xbearly early_in early vdd vss lock_driver
xblate late_in late vdd vss lock_driver
xbharm harm_in harmonic vdd vss lock_driver

xctl clk_ctl en rst_n early late harmonic preset_c arm_c lock_c vdd vss controller

* outputs through the transistor inputs they meet in the blocks
xdpreset preset_c preset vdd vss lock_driver
xdarm arm_c arm vdd vss lock_driver
xdlock lock_c lock vdd vss lock_driver
cpin lock vss 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk_ctl) v(rst_n) v(en) v(preset) v(arm) v(lock_c) v(lock)
tran 5p 97n

meas tran t_clk1 when v(clk_ctl)=0.6 rise=1 td=3.9n
meas tran t_clk2 when v(clk_ctl)=0.6 rise=2 td=3.9n
let period = t_clk2 - t_clk1
let x = period*1e12
echo "clk_ctl_period_ps = $&x"

* release
meas tran t_preset_off when v(preset)=0.6 fall=1
meas tran t_arm when v(arm)=0.6 rise=1
let arm_cycles = floor((t_arm - t_clk1)/period + 0.5) + 1
let x = (t_arm - t_clk1 - (arm_cycles - 1)*period)*1e12
echo "arm_after_release_cycles = $&arm_cycles"
echo "arm_clock_to_pin_ps = $&x"
let x = (t_arm - t_preset_off)*1e12
echo "arm_minus_preset_ps = $&x"

* acquisition with harmonic low, no restart before the window
meas tran arm_low_acquire min v(arm) from={t_arm + 0.1n} to=20n
echo "arm_min_acquire_v = $&arm_low_acquire"

* lock after 8 cycles in the window
meas tran t_window when v(clk_ctl)=0.6 rise=1 td=20.2n
meas tran t_lock when v(lock_c)=0.6 rise=1
let x = floor((t_lock - t_window)/period + 0.5) + 1
echo "lock_after_window_cycles = $&x"

meas tran t_lock_pin when v(lock)=0.6 rise=1
let x = (t_lock_pin - t_lock)*1e12
echo "lock_pin_delay_ps = $&x"

* drop after 2 misses, lock again after 8
meas tran t_miss when v(clk_ctl)=0.6 rise=1 td=39.4n
meas tran t_unlock when v(lock_c)=0.6 fall=1
let x = floor((t_unlock - t_miss)/period + 0.5) + 1
echo "unlock_after_misses = $&x"
meas tran t_window2 when v(clk_ctl)=0.6 rise=1 td=43.3n
meas tran t_lock2 when v(lock_c)=0.6 rise=2
let x = floor((t_lock2 - t_window2)/period + 0.5) + 1
echo "relock_after_window_cycles = $&x"

* restart after 2 cycles with harmonic low once locked
meas tran t_harm when v(clk_ctl)=0.6 rise=1 td=64.4n
meas tran t_restart when v(arm)=0.6 fall=1
meas tran t_preset_on when v(preset)=0.6 rise=1 td=4n
let x = floor((t_restart - t_harm)/period + 0.5) + 1
echo "restart_after_harmonic_cycles = $&x"
let x = (t_preset_on - t_restart)*1e12
echo "preset_minus_arm_fall_ps = $&x"
meas tran t_rearm when v(arm)=0.6 rise=2
meas tran t_lock3 when v(lock_c)=0.6 rise=3
let x = floor((t_lock3 - t_rearm)/period + 0.5) + 1
echo "lock_after_rearm_cycles = $&x"

* en low clears at once
meas tran t_en_low when v(en)=0.6 fall=1
meas tran t_clear_arm when v(arm)=0.6 fall=2
meas tran t_clear_lock when v(lock_c)=0.6 fall=3
meas tran t_clear_preset when v(preset)=0.6 rise=2 td=4n
let x = (t_clear_arm - t_en_low)*1e12
echo "arm_clear_after_en_ps = $&x"
let x = (t_clear_lock - t_en_low)*1e12
echo "lock_clear_after_en_ps = $&x"
let x = (t_clear_preset - t_en_low)*1e12
echo "preset_set_after_en_ps = $&x"
.endc
.end
