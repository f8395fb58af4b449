* ctl_cosim: controller under d_cosim between transistor stages

vsup vdd 0 {vdd}
vgnd vss 0 0

* ck0 behind 50 ohm with 40 ps edges, clock copy, divider
vck0 ck0_src 0 pulse(0 {vdd} 0.5n 40p 40p 440p 960p)
rck0 ck0_src ck0_tap 50
xbck0 ck0_tap vss ck0_eck ck0 vdd vss tap_buffer
ven en_src 0 pwl(0 {vdd} 54n {vdd} 54.04n 0)
xdiv ck0 en clk_ctl vdd vss clock_divider

* bench inputs through transistor buffers
vrstn rstn_src 0 pwl(0 0 3.2n 0 3.24n {vdd})
vearly early_src 0 pwl(0 0 33n 0 33.04n {vdd} 36.8n {vdd} 36.84n 0)
vlate late_src 0 pwl(0 0 13.2n 0 13.24n {vdd})
vharm harm_src 0 pwl(0 {vdd} 13.6n {vdd} 13.64n 0 17n 0 17.04n {vdd} 40n {vdd} 40.04n 0 44n 0 44.04n {vdd})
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

* controller, input vector most significant bit first
* one threshold in the input bridge, because an unknown state between two thresholds gives Icarus two clock edges per rise
.model ctl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model ctl_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dll_controller"] delay=10p
abin [clk_ctl en rst_n early late harmonic] [clk_d en_d rstn_d early_d late_d harm_d] ctl_in
actl [clk_d en_d rstn_d early_d late_d harm_d] [preset_d arm_d lock_d] ctl
about [preset_d arm_d lock_d] [preset_a arm_a lock_a] ctl_out

* outputs into transistor inverters
xdpreset preset_a preset vdd vss lock_driver
xdarm arm_a arm vdd vss lock_driver
xdlock lock_a lock vdd vss lock_driver
cpin lock vss 1p

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clk_ctl) v(rst_n) v(en) v(preset) v(arm) v(lock)
tran 5p 57n

* start-up
meas tran t_release when v(rst_n)=0.6 rise=1
meas tran t_clk1 when v(clk_ctl)=0.6 rise=1 td=$&t_release
meas tran t_clk2 when v(clk_ctl)=0.6 rise=2 td=$&t_release
meas tran t_arm when v(arm)=0.6 rise=1
meas tran t_preset_off when v(preset)=0.6 fall=1
let period = t_clk2 - t_clk1
let arm_cycles = floor((t_arm - t_clk1)/period + 0.5) + 1
let arm_latency = (t_arm - t_clk1 - (arm_cycles - 1)*period)*1e12
let x = period*1e12
echo "clk_ctl_period_ps = $&x"
echo "arm_after_release_cycles = $&arm_cycles"
echo "arm_clock_to_pin_ps = $&arm_latency"
let x = (t_arm - t_preset_off)*1e12
echo "arm_minus_preset_ps = $&x"

* lock after 8 cycles in the window
meas tran t_window when v(clk_ctl)=0.6 rise=1 td=17.1n
meas tran t_lock when v(lock)=0.6 rise=1
let x = floor((t_lock - t_window)/period + 0.5) + 1
echo "lock_after_window_cycles = $&x"
let x = t_lock*1e9
echo "lock_rise_ns = $&x"

* drop after 2 misses
meas tran t_miss when v(clk_ctl)=0.6 rise=1 td=33.1n
meas tran t_unlock when v(lock)=0.6 fall=1
let x = floor((t_unlock - t_miss)/period + 0.5) + 1
echo "unlock_after_misses = $&x"

* restart after 2 cycles with harmonic low, none during acquisition
meas tran t_harm when v(clk_ctl)=0.6 rise=1 td=40.1n
meas tran t_restart when v(arm)=0.6 fall=1
let x = floor((t_restart - t_harm)/period + 0.5) + 1
echo "restart_after_harmonic_cycles = $&x"
let x = t_restart*1e9
echo "first_restart_ns = $&x"

* en low clears at once
meas tran t_en_low when v(en)=0.6 fall=1
meas tran t_clear when v(arm)=0.6 fall=2
let x = (t_clear - t_en_low)*1e12
echo "clear_after_en_ps = $&x"
.endc
.end
