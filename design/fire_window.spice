.subckt fire_window ck8 ck13 ck16 trig pol range_hi en gate_b pu_b pol_q range_q vdd vss

* static master-slave flop, cleared to 0 while clr is high
* 1 um input gates, because with 0.3 um the master settled near mid-rail at ss_hot and took a cycle to resolve
.subckt fire_window_flop d clk clkb clr clr_b q vdd vss
xmt1n d clkb a vss sg13_lv_nmos w=1u l=0.13u
xmt1p d clk a vdd sg13_lv_pmos w=1u l=0.13u
xmapa ab a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmapb ab clr_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmana ab a am vss sg13_lv_nmos w=1u l=0.13u
xmanb am clr_b vss vss sg13_lv_nmos w=1u l=0.13u
xmafp af ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmafn af ab vss vss sg13_lv_nmos w=0.15u l=0.13u
xmt2n af clk a vss sg13_lv_nmos w=0.15u l=0.13u
xmt2p af clkb a vdd sg13_lv_pmos w=0.15u l=0.13u
xmt3n ab clk s vss sg13_lv_nmos w=1u l=0.13u
xmt3p ab clkb s vdd sg13_lv_pmos w=1u l=0.13u
xmspa sm s vdd vdd sg13_lv_pmos w=2u l=0.13u
xmspb q clr sm vdd sg13_lv_pmos w=2u l=0.13u
xmsna q s vss vss sg13_lv_nmos w=0.6u l=0.13u
xmsnb q clr vss vss sg13_lv_nmos w=0.6u l=0.13u
xmsfp sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmsfn sf q vss vss sg13_lv_nmos w=0.15u l=0.13u
xmt4n sf clkb s vss sg13_lv_nmos w=0.15u l=0.13u
xmt4p sf clk s vdd sg13_lv_pmos w=0.15u l=0.13u
.ends

* window latch
* trig_q is steady through the whole high phase of ck13, so ck13 sets or resets the latch directly
* through nmos stacks and no master latch or inverted clock is needed
* gate_b is pulled up from gn and down from g, each one stage after its stack, to keep the window edges early
* the close must land between ck15 and the next ck1 with eight ec copy gates on gate_b, so g follows gn
* through a 2 um pmos and gq drops fast, to keep xmbn from fighting xmbp
.subckt fire_window_gate d clk clr gate_b gq vdd vss
xmdb db d vdd vdd sg13_lv_pmos w=2u l=0.13u
xmdn db d vss vss sg13_lv_nmos w=1u l=0.13u
xmsa g clk sg vss sg13_lv_nmos w=5u l=0.13u ng=2
xmsb sg d vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmra gn clk rg vss sg13_lv_nmos w=5u l=0.13u ng=2
xmrb rg db vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xmgp g gn vdd vdd sg13_lv_pmos w=2u l=0.13u
xmgn g gn vss vss sg13_lv_nmos w=0.3u l=0.13u
xmhp gn g vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmhn gn g vss vss sg13_lv_nmos w=0.3u l=0.13u
xmclr gn clr vss vss sg13_lv_nmos w=1u l=0.13u
xmqp gq g vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xmqn gq g vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xmbp gate_b gn vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
xmbn gate_b gq vss vss sg13_lv_nmos w=10u l=0.13u ng=4
.ends

.subckt fire_window_inv a y vdd vss wn=0.3u wp=0.6u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* clear from en
xclr en clr vdd vss fire_window_inv
xclrb clr clr_b vdd vss fire_window_inv

* local clocks
* ck13 and ck16 clock their flops directly, so the window edges lose no buffer delay
xk8i ck8 k8b vdd vss fire_window_inv wn=1u wp=2u
xk8 k8b k8 vdd vss fire_window_inv wn=1.5u wp=3u
xk16i ck16 k16b vdd vss fire_window_inv wn=0.4u wp=0.8u

* trigger, ignored while the window is open
* arm drives the four mux gates, arm_b and the trigger flop, and must settle in the 350 ps before ck8 at ss_hot, so the nor is 4 um
xtrigb trig trig_b vdd vss fire_window_inv wn=1u wp=2u
xmarp1 arm_m trig_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmarp2 arm gate_qd arm_m vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmarn1 arm trig_b vss vss sg13_lv_nmos w=1u l=0.13u
xmarn2 arm gate_qd vss vss sg13_lv_nmos w=1u l=0.13u
xarmb arm arm_b vdd vss fire_window_inv wn=1u wp=2u
xftrig arm k8 k8b clr clr_b trig_q vdd vss fire_window_flop

* polarity and range, loaded only with a trigger
xpolb pol pol_bi vdd vss fire_window_inv
xpoli pol_bi pol_i vdd vss fire_window_inv
xmpl1n pol_i arm pol_d vss sg13_lv_nmos w=1u l=0.13u
xmpl1p pol_i arm_b pol_d vdd sg13_lv_pmos w=1u l=0.13u
xmpl2n polq_i arm_b pol_d vss sg13_lv_nmos w=1u l=0.13u
xmpl2p polq_i arm pol_d vdd sg13_lv_pmos w=1u l=0.13u
xfpol pol_d k8 k8b clr clr_b polq_i vdd vss fire_window_flop
xrngb range_hi rng_bi vdd vss fire_window_inv
xrngi rng_bi rng_i vdd vss fire_window_inv
xmrg1n rng_i arm rng_d vss sg13_lv_nmos w=1u l=0.13u
xmrg1p rng_i arm_b rng_d vdd sg13_lv_pmos w=1u l=0.13u
xmrg2n rngq_i arm_b rng_d vss sg13_lv_nmos w=1u l=0.13u
xmrg2p rngq_i arm rng_d vdd sg13_lv_pmos w=1u l=0.13u
xfrng rng_d k8 k8b clr clr_b rngq_i vdd vss fire_window_flop

* pol_q and range_q drive about 110 um of pass-gate, mux and segment gates and must settle
* before the window opens, so their drivers are tapered up from the flop
xpolo1 polq_i polq_b vdd vss fire_window_inv wn=1u wp=2u
xpolo2 polq_b pol_q vdd vss fire_window_inv wn=5u wp=10u
xrngo1 rngq_i rngq_b vdd vss fire_window_inv wn=1u wp=2u
xrngo2 rngq_b range_q vdd vss fire_window_inv wn=5u wp=10u

* window, clocked at ck13
* the clock copy and the latch take about 240 ps, so the window is clocked one tap early to
* open between ck15 and the next ck1 as the ec gates see them
xfgate trig_q ck13 clr gate_b gate_q vdd vss fire_window_gate
xgated gate_b gate_qd vdd vss fire_window_inv wn=0.5u wp=1u

* pull-ups, on from the window latch and held to the ck16 edge that follows the window
* the flop samples trig_q rather than the window, because the window closes close to ck16
* and a close after ck16 would keep the pull-ups on for a whole further cycle
xfpu trig_q ck16 k16b clr clr_b pu_q vdd vss fire_window_flop
xmpup1 pu_m gate_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmpup2 pu_b pu_q pu_m vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmpun1 pu_b gate_q vss vss sg13_lv_nmos w=1u l=0.13u
xmpun2 pu_b pu_q vss vss sg13_lv_nmos w=1u l=0.13u

* wiring to the tap buffers and the edge combiner, about 150 um and 60 um of metal2
cwg gate_b vss 30f
cwp pu_b vss 12f
.ends
