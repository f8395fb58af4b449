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
xr1_n rx rst vss vss sg13_lv_nmos w=1u l=0.13u $ clears the ready node
xr4_n rx armed_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the ready node low while disarmed
xr3_p ry rx vdd vdd sg13_lv_pmos w=2u l=0.13u $ clears the output fast for a short reset
xr2_n ry ref_ck r2 vss sg13_lv_nmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xr3_n r2 rx vss vss sg13_lv_nmos w=1u l=0.13u $ two-high stack
xru_p ua ry vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the reset gate only
xru_n ua ry vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the reset gate only
xro_p uo ry vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the output chain
xro_n uo ry vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives the output chain

* feedback flop, set by fb_ck and cleared by rst
xf0_p f0 armed_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ no ready state while disarmed
xf1_p f1 rst f0 vdd sg13_lv_pmos w=0.8u l=0.13u $ ready node charges only while rst and fb_ck are low
xf2_p fx fb_ck f1 vdd sg13_lv_pmos w=0.8u l=0.13u $ clock gate kept small for tap loading
xf1_n fx rst vss vss sg13_lv_nmos w=1u l=0.13u $ clears the ready node
xf4_n fx armed_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds the ready node low while disarmed
xf3_p fy fx vdd vdd sg13_lv_pmos w=2u l=0.13u $ clears the output fast for a short reset
xf2_n fy fb_ck f2 vss sg13_lv_nmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xf3_n f2 fx vss vss sg13_lv_nmos w=1u l=0.13u $ two-high stack
xfd_p da fy vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the reset gate only
xfd_n da fy vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives the reset gate only
xfo_p do fy vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the output chain
xfo_n do fy vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives the output chain

* arming gate, off the reset path
xk1_p armed_b armq vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand2
xk2_p armed_b arm_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand2, disarms at once
xk1_n armed_b armq k1 vss sg13_lv_nmos w=0.6u l=0.13u $ nand2, two-high stack
xk2_n k1 arm_i vss vss sg13_lv_nmos w=0.6u l=0.13u $ nand2, two-high stack

* reset when both flops are set
xn1_p both_b ua vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2
xn2_p both_b da vdd vdd sg13_lv_pmos w=1u l=0.13u $ nand2
xn1_n both_b ua n1 vss sg13_lv_nmos w=1.2u l=0.13u $ nand2, two-high stack
xn2_n n1 da vss vss sg13_lv_nmos w=1.2u l=0.13u $ nand2, two-high stack
xm_p rst both_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives both flops
xm_n rst both_b vss vss sg13_lv_nmos w=1u l=0.13u $ drives both flops

* up switch drive, make before break on both edges
xud1_p ud1 uo vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ delay pair, sets the overlap
xud1_n ud1 uo vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay pair, sets the overlap
xud2_p ud ud1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ delay pair, sets the overlap
xud2_n ud ud1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay pair, sets the overlap
xub1_p ub1 uo vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ nor2, main switch on early and off late
xub2_p up_b ud ub1 vdd sg13_lv_pmos w=2.4u l=0.13u $ nor2, two-high stack
xub1_n up_b uo vss vss sg13_lv_nmos w=0.6u l=0.13u $ nor2
xub2_n up_b ud vss vss sg13_lv_nmos w=0.6u l=0.13u $ nor2
xua1_p up_n uo vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand2, dummy switch off late and on early
xua2_p up_n ud vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ nand2
xua1_n up_n uo ua1 vss sg13_lv_nmos w=0.6u l=0.13u $ nand2, two-high stack
xua2_n ua1 ud vss vss sg13_lv_nmos w=0.6u l=0.13u $ nand2, two-high stack
xup_p up up_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ pump switch gate plus wire
xup_n up up_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ pump switch gate plus wire

* dn switch drive, make before break on both edges
xdd1_p dd1 do vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ delay pair, sets the overlap
xdd1_n dd1 do vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay pair, sets the overlap
xdd2_p dd dd1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ delay pair, sets the overlap
xdd2_n dd dd1 vss vss sg13_lv_nmos w=0.3u l=0.13u $ delay pair, sets the overlap
xdo1_p do1 do vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nor2, main switch on early and off late
xdo2_p dn_n dd do1 vdd sg13_lv_pmos w=1.2u l=0.13u $ nor2, two-high stack
xdo1_n dn_n do vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor2
xdo2_n dn_n dd vss vss sg13_lv_nmos w=0.3u l=0.13u $ nor2
xdn_p dn dn_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ pump switch gate plus wire
xdn_n dn dn_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ pump switch gate plus wire
xdb1_p dn_b do vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nand2, dummy switch off late and on early
xdb2_p dn_b dd vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ nand2
xdb1_n dn_b do db1 vss sg13_lv_nmos w=1.2u l=0.13u $ nand2, two-high stack
xdb2_n db1 dd vss vss sg13_lv_nmos w=1.2u l=0.13u $ nand2, two-high stack

* wiring
cw_rst rst vss 2f $ 10 um of metal2 to both flops
cw_up up vss 2f $ 10 um of metal2 to the pump
cw_upb up_b vss 2f $ 10 um of metal2 to the pump
cw_dn dn vss 2f $ 10 um of metal2 to the pump
cw_dnb dn_b vss 2f $ 10 um of metal2 to the pump
.ends pfd
