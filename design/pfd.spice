.subckt pfd ref_ck fb_ck ck8 arm up up_b dn dn_b vdd vss

* arm input from the controller
xai_p arm_b arm vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic input, minimum inverter
xai_n arm_b arm vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic input, minimum inverter
xab_p arm_i arm_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xab_n arm_i arm_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter

* arm retiming at ck8
xa1_p a1 arm_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ stacked with the clock device
xa2_p ax ck8 a1 vdd sg13_lv_pmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xa1_n ax arm_i vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xa3_p ay ck8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ precharge, clock gate kept small
xa2_n ay ax a2 vss sg13_lv_nmos w=1u l=0.13u $ strong against the stage 3 glitch
xa3_n a2 ck8 vss vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack, clock gate
xa4_p aqb ay vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ output stage
xa4_n aqb ck8 a3 vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch, clock gate
xa5_n a3 ay vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch
xaq_p armq aqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the dynamic node
xaq_n armq aqb vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores the dynamic node

* reference flop, set by ref_ck and cleared by rst
xr0_p r0 armed_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ no ready state while disarmed
xr1_p r1 rst r0 vdd sg13_lv_pmos w=0.8u l=0.13u $ ready node charges only while rst and ref_ck are low
xr2_p rx ref_ck r1 vdd sg13_lv_pmos w=0.8u l=0.13u $ clock gate kept small for tap loading
xr1_n rx rst vss vss sg13_lv_nmos w=1.5u l=0.13u $ clears the ready node, sets part of the reset width
xr4_n rx armed_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the ready node low while disarmed
xr3_p ry rx vdd vdd sg13_lv_pmos w=2u l=0.13u $ clears the output fast for a short reset
xr2_n ry ref_ck r2 vss sg13_lv_nmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xr3_n r2 rx vss vss sg13_lv_nmos w=1u l=0.13u $ two-high stack
xru_p ua ry vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the reset gate only
xru_n ua ry vss vss sg13_lv_nmos w=0.75u l=0.13u $ drives the reset gate only
xro_p up ry vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ dummy switch gate and the up_b inverter
xro_n up ry vss vss sg13_lv_nmos w=0.8u l=0.13u $ dummy switch gate and the up_b inverter

* feedback flop, set by fb_ck and cleared by rst
xf0_p f0 armed_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ no ready state while disarmed
xf1_p f1 rst f0 vdd sg13_lv_pmos w=0.8u l=0.13u $ ready node charges only while rst and fb_ck are low
xf2_p fx fb_ck f1 vdd sg13_lv_pmos w=0.8u l=0.13u $ clock gate kept small for tap loading
xf1_n fx rst vss vss sg13_lv_nmos w=1.5u l=0.13u $ clears the ready node, sets part of the reset width
xf4_n fx armed_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the ready node low while disarmed
xf3_p fy fx vdd vdd sg13_lv_pmos w=2u l=0.13u $ clears the output fast for a short reset
xf2_n fy fb_ck f2 vss sg13_lv_nmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xf3_n f2 fx vss vss sg13_lv_nmos w=1u l=0.13u $ two-high stack
xfd_p da fy vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the reset gate only
xfd_n da fy vss vss sg13_lv_nmos w=0.75u l=0.13u $ drives the reset gate only
xfo_p do fy vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the dn_b inverter
xfo_n do fy vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives the dn_b inverter

* arming gate, off the reset path
xk1_p armed_b armq vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand2
xk2_p armed_b arm_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand2, disarms at once
xk1_n armed_b armq k1 vss sg13_lv_nmos w=0.6u l=0.13u $ nand2, two-high stack
xk2_n k1 arm_i vss vss sg13_lv_nmos w=0.6u l=0.13u $ nand2, two-high stack

* reset when both flops are set
xn1_p both_b ua vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2
xn2_p both_b da vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2
xn1_n both_b ua n1 vss sg13_lv_nmos w=2u l=0.13u $ nand2, two-high stack
xn2_n n1 da vss vss sg13_lv_nmos w=2u l=0.13u $ nand2, two-high stack
xm_p rst both_b vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives both flops
xm_n rst both_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives both flops

* up switch drive
* the dummy switch leads the main switch by one inverter on both edges, on both sides alike
* a skewed make-before-break drive kept the up dummy on through the short pulses at lock
xub_p up_b up vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ main switch gate plus wire
xub_n up_b up vss vss sg13_lv_nmos w=0.6u l=0.13u $ main switch gate plus wire

* dn switch drive
xdb_p dn_b do vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ dummy switch gate and the dn inverter
xdb_n dn_b do vss vss sg13_lv_nmos w=0.6u l=0.13u $ dummy switch gate and the dn inverter
xdn_p dn dn_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ main switch gate plus wire
xdn_n dn dn_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ main switch gate plus wire

* wiring
cw_rst rst vss 2f $ 10 um of metal2 to both flops
cw_up up vss 2f $ 10 um of metal2 to the pump
cw_upb up_b vss 2f $ 10 um of metal2 to the pump
cw_dn dn vss 2f $ 10 um of metal2 to the pump
cw_dnb dn_b vss 2f $ 10 um of metal2 to the pump
.ends pfd
