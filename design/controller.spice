.subckt controller clk_ctl en rst_n early late harmonic preset arm lock vdd vss

* bridges and the compiled controller
* the input bridge has one threshold, because a node held between two thresholds reaches Icarus as an unknown and gives two clock edges per rise
.model ctl_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model ctl_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p)
.model ctl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dll_controller"] delay=10p

abridge_in [clk_ctl en rst_n early late harmonic] [clk_d en_d rst_n_d early_d late_d harmonic_d] ctl_in
alogic [clk_d en_d rst_n_d early_d late_d harmonic_d] [preset_d arm_d lock_d] ctl_logic
abridge_out [preset_d arm_d lock_d] [preset arm lock] ctl_out

* wiring
cw_preset preset vss 4f $ 20 um of metal2 to the charge pump
cw_arm arm vss 4f $ 20 um of metal2 to the pfd
cw_lock lock vss 4f $ 20 um of metal2 to the lock driver
.ends controller
