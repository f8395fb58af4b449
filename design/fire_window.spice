.subckt fire_window ck2 ck4 ck10 trig pol range_hi en fire_early fire_late pu_b pol_q range_q vdd vss

* tspc flop, cleared to 0 while clr is high whatever the clock level
* the stage 3 glitch at a rising clock is harmless here, because every reader of these
* outputs samples at least 300 ps away from the clock edge and the pull-ups only cost power
.subckt fire_window_tspc d clk clr q vdd vss
xd1p d1 d vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum data stage
xd2p x clk d1 vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum data stage
xd1n x d vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum data stage
xp1p y1 clr vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge, in series with the clear device
xp2p y clk y1 vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge, small for the clock copy's load
xe1n y clk e1 vss sg13_lv_nmos w=1.2u l=0.13u $ evaluate, clock on top so x keeps its level; with the wider stages below fire_early falls 195 ps after ck4's copy at ss_hot, from 310 ps
xe2n e1 x vss vss sg13_lv_nmos w=1.2u l=0.13u $ evaluate, as xe1n
xcln y clr vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds y low while cleared
xq1p q_b y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ twice the first cut, for the 195 ps above (pulse-path bench, ss_hot)
xq1n q_b clk q1 vss sg13_lv_nmos w=1.2u l=0.13u $ twice the first cut, as xq1p
xq2n q1 y vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ output stage, widened from 1.5 um with xq1p
xop q q_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 $ five gate flops, one tspc and the pull-up nor over about 150 um of metal2 (40 fF), twice the first cut for the 195 ps above
xon q q_b vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ half the pmos
.ends

* static master-slave flop, cleared to 0 while clr is high
* it has no clock glitch, which would otherwise flip the polarity inside a pulse at ck4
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

.subckt fire_window_inv a y vdd vss wn=0.3u wp=0.6u
xmp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* clear from en
xclr en clr vdd vss fire_window_inv wn=0.5u wp=1u
xclrb clr clr_b vdd vss fire_window_inv

* trigger, ignored in the cycle after an accepted one
* fire_late blocks it rather than fire_early, because fire_late is steady for 360 ps
* either side of ck4 while fire_early moves just after it
xtrigb trig trig_b vdd vss fire_window_inv wn=0.5u wp=1u
xmarp1 arm_m trig_b vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor2, two-high stack into the trigger flop and two pass gates
xmarp2 arm fire_late arm_m vdd sg13_lv_pmos w=2u l=0.13u $ nor2, two-high stack
xmarn1 arm trig_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor2
xmarn2 arm fire_late vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor2
xarmb arm arm_b vdd vss fire_window_inv wn=0.5u wp=1u

* firing flops
* trig at ck4, then retimed at ck10, and at ck2 of the firing cycle for the pull-up tail
xfearly arm ck4 clr fire_early vdd vss fire_window_tspc
xflate fire_early ck10 clr fire_late vdd vss fire_window_tspc
xftail fire_late ck2 clr fire_tail vdd vss fire_window_tspc

* pull-ups, on from fire_early in the trigger cycle to ck2 after the firing cycle
xmpup1 pu_m1 fire_early vdd vdd sg13_lv_pmos w=2u l=0.13u $ nor3, three-high stack, only the pull-up timing rests on it
xmpup2 pu_m2 fire_late pu_m1 vdd sg13_lv_pmos w=2u l=0.13u $ nor3, three-high stack
xmpup3 pu_or_b fire_tail pu_m2 vdd sg13_lv_pmos w=2u l=0.13u $ nor3, three-high stack
xmpun1 pu_or_b fire_early vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor3
xmpun2 pu_or_b fire_late vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor3
xmpun3 pu_or_b fire_tail vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor3
xpu1 pu_or_b pu_en vdd vss fire_window_inv wn=1u wp=2u
xpu2 pu_en pu_b vdd vss fire_window_inv wn=4u wp=8u

* polarity and range, loaded at ck4 only with an accepted trigger
xk4i ck4 k4b vdd vss fire_window_inv wn=0.5u wp=1u
xk4 k4b k4 vdd vss fire_window_inv wn=1u wp=2u
xpolb pol pol_bi vdd vss fire_window_inv
xpoli pol_bi pol_i vdd vss fire_window_inv
xmpl1n pol_i arm pol_d vss sg13_lv_nmos w=1u l=0.13u
xmpl1p pol_i arm_b pol_d vdd sg13_lv_pmos w=1u l=0.13u
xmpl2n polq_i arm_b pol_d vss sg13_lv_nmos w=1u l=0.13u
xmpl2p polq_i arm pol_d vdd sg13_lv_pmos w=1u l=0.13u
xfpol pol_d k4 k4b clr clr_b polq_i vdd vss fire_window_flop
xrngb range_hi rng_bi vdd vss fire_window_inv
xrngi rng_bi rng_i vdd vss fire_window_inv
xmrg1n rng_i arm rng_d vss sg13_lv_nmos w=1u l=0.13u
xmrg1p rng_i arm_b rng_d vdd sg13_lv_pmos w=1u l=0.13u
xmrg2n rngq_i arm_b rng_d vss sg13_lv_nmos w=1u l=0.13u
xmrg2p rngq_i arm rng_d vdd sg13_lv_pmos w=1u l=0.13u
xfrng rng_d k4 k4b clr clr_b rngq_i vdd vss fire_window_flop
xpolo1 polq_i polq_b vdd vss fire_window_inv wn=0.5u wp=1u
xpolo2 polq_b pol_q vdd vss fire_window_inv wn=2u wp=4u
xrngo1 rngq_i rngq_b vdd vss fire_window_inv wn=0.5u wp=1u
xrngo2 rngq_b range_q vdd vss fire_window_inv wn=1u wp=2u

* wiring
* fire_early and fire_late run along the tap buffers, about 150 um of metal2 each
* pu_b runs about 60 um to the combiner, pol_q and range_q about 60 um to the predrivers and bridge
cwe fire_early vss 30f
cwl fire_late vss 30f
cwp pu_b vss 12f
cwq pol_q vss 12f
cwr range_q vss 12f
.ends fire_window
