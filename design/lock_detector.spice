.subckt lock_detector ckin ck1 ck8 ck16 early late harmonic vdd vss

* early, ck16 at ckin
xe1_p ea ck16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ data gate, stacked with the clock device
xe2_p ex ckin ea vdd sg13_lv_pmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xe1_n ex ck16 vss vss sg13_lv_nmos w=0.3u l=0.13u $ data gate, minimum
xe3_p ey ckin vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ precharge, clock gate kept small for tap loading
xe2_n ey ex eb vss sg13_lv_nmos w=1u l=0.13u $ strong against the stage 3 glitch
xe3_n eb ckin vss vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack, clock gate kept small for tap loading
xe4_p eqb ey vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ output stage
xe4_n eqb ckin ec vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch, clock gate
xe5_n ec ey vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch
xo_pe early eqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the dynamic node, drives the controller input
xo_ne early eqb vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores the dynamic node, drives the controller input

* late, ck16 at ck1
xl1_p la ck16 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ data gate, stacked with the clock device
xl2_p lx ck1 la vdd sg13_lv_pmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xl1_n lx ck16 vss vss sg13_lv_nmos w=0.3u l=0.6u $ long, pulls the late edge of the window in to about 1.2 taps
xl3_p ly ck1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ precharge, clock gate kept small for tap loading
xl2_n ly lx lb vss sg13_lv_nmos w=1u l=0.13u $ strong against the stage 3 glitch
xl3_n lb ck1 vss vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack, clock gate kept small for tap loading
xl4_p lqb ly vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ output stage
xl4_n lqb ck1 lc vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch, clock gate
xl5_n lc ly vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch
xo_pl late lqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the dynamic node, drives the controller input
xo_nl late lqb vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores the dynamic node, drives the controller input

* harmonic, ck8 at ckin
xh1_p ha ck8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ data gate, stacked with the clock device
xh2_p hx ckin ha vdd sg13_lv_pmos w=0.6u l=0.13u $ clock gate kept small for tap loading
xh1_n hx ck8 vss vss sg13_lv_nmos w=0.3u l=0.13u $ data gate, minimum
xh3_p hy ckin vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ precharge, clock gate kept small for tap loading
xh2_n hy hx hb vss sg13_lv_nmos w=1u l=0.13u $ strong against the stage 3 glitch
xh3_n hb ckin vss vss sg13_lv_nmos w=0.6u l=0.13u $ two-high stack, clock gate kept small for tap loading
xh4_p hqb hy vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ output stage
xh4_n hqb ckin hc vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch, clock gate
xh5_n hc hy vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak against the glitch
xo_ph harmonic hqb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the dynamic node, drives the controller input
xo_nh harmonic hqb vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores the dynamic node, drives the controller input

* wiring
cw_early early vss 4f $ 20 um of metal2 to the controller
cw_late late vss 4f $ 20 um of metal2 to the controller
cw_harmonic harmonic vss 4f $ 20 um of metal2 to the controller
.ends lock_detector
