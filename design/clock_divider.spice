.subckt clock_divider ck0 en clk_ctl vdd vss

* divide by two, the flop's inverted output is its own data
xd1_p da dqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ data gate, stacked with the clock device
xd2_p dx ck0 da vdd sg13_lv_pmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xd1_n dx dqb vss vss sg13_lv_nmos w=0.3u l=0.13u $ data gate, minimum
xd3_p dy ck0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ precharge, clock gate kept small for tap loading
xd2_n dy dx db vss sg13_lv_nmos w=1u l=0.13u $ strong against the stage 3 glitch
xd3_n db ck0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack, clock gate kept small for tap loading
xd4_p dqb dy vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ output stage
xd4_n dqb ck0 dc vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch, clock gate
xd5_n dc dy vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch
xclr dqb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ defined start, holds clk_ctl low while disabled, when ck0 is low too

* output
xo_p clk_ctl dqb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives the controller clock wire
xo_n clk_ctl dqb vss vss sg13_lv_nmos w=0.6u l=0.13u $ drives the controller clock wire

* wiring
cw_clk clk_ctl vss 6f $ 30 um of metal2 to the controller
.ends clock_divider
