.subckt tap_buffer in gate_b eck tck vdd vss w_input_n=0.6u w_nor_n=0.4u w_out_n=5.2u

* input inverter
xip in_b in vdd vdd sg13_lv_pmos w=1.3u l=0.13u $ 1.9 um of gate against 14.7 um of stage input, 0.13
xin in_b in vss vss sg13_lv_nmos w={w_input_n} l=0.13u $ 0.6u keeps the stage inverter's ratio, the t1 and t2 copies take more to turn on sooner

* clock copy
xcp tck in_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ up to 10 um of flop gate (ck14) and 4 fF of wire
xcn tck in_b vss vss sg13_lv_nmos w=1.2u l=0.13u $ up to 10 um of flop gate (ck14) and 4 fF of wire

* ec copy, held low while gate_b is high
* the gate sits right after the input inverter, where gate_b meets the tap edge one stage in,
* and the two inverters after it only restore the edge for the combiner load.
* a term conducts from a rising p-rail copy to a falling n-rail copy. at tt the n-rail clock copy
* falls about 12 ps before the p-rail copy rises (fire-line bench), although the line nodes cross
* within 0.5 ps (open-loop line bench), which narrowed every term and lost the 60 ps lobes.
* the weak nor pull-down makes a falling copy 36 ps slower than a rising one at tt (23 ps at
* ff_cold, 56 ps at ss_cold), so every term window is that much wider than its taps
xgp1 gmid gate_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ nor2, two-high stack
xgp2 e1 in_b gmid vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 $ nor2, two-high stack
xgn1 e1 in_b vss vss sg13_lv_nmos w={w_nor_n} l=0.13u $ nor2, weak for the term windows above, c2's copy less so
xgn2 e1 gate_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ nor2
xmp e1_b e1 vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2 $ fanout about 3
xmn e1_b e1 vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 $ fanout about 3
xop eck e1_b vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=4 $ two 10u stack gates (26 fF) and 4 fF, 25 to 33 ps edges at tt
xon eck e1_b vss vss sg13_lv_nmos w={w_out_n} l=0.13u ng=2 $ two 10u stack gates (26 fF) and 4 fF, 25 to 33 ps edges at tt, slower on c14 and c15
.ends tap_buffer

.subckt tap_gate fire clk en gate_b vdd vss

* clear from en
xclrp clr en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter, static
xclrn clr en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter, static

* tspc flop, clocked when the tap falls, so gate_b only moves while the ec copy is held low by its tap
xd1p d1 fire vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum data stage, fire_early and fire_late each feed five flops
xd2p x clk d1 vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum data stage
xd1n x fire vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum data stage
xp1p y1 clr vdd vdd sg13_lv_pmos w=1u l=0.13u $ precharge, in series with the clear device
xp2p y clk y1 vdd sg13_lv_pmos w=0.6u l=0.13u $ precharge, small for the clock copy's load
xe1n y clk e1 vss sg13_lv_nmos w=0.6u l=0.13u $ evaluate, clocked device on top so that x sees no falling source
xe2n e1 x vss vss sg13_lv_nmos w=1u l=0.13u $ evaluate, wider for the two-high stack
xcln y clr vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds y low, and so q low, whatever the clock level
xq1p q_b y vdd vdd sg13_lv_pmos w=1u l=0.13u $ output stage
xq1n q_b clk q1 vss sg13_lv_nmos w=0.6u l=0.13u $ output stage, small for the clock copy's load
xq2n q1 y vss vss sg13_lv_nmos w=1u l=0.13u $ output stage

* output
xo1p q q_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ restores the dynamic node
xo1n q q_b vss vss sg13_lv_nmos w=0.3u l=0.13u $ restores the dynamic node
xo2p gate_b q vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 2.9 um of nor gate and 2 fF at fanout 2
xo2n gate_b q vss vss sg13_lv_nmos w=0.6u l=0.13u $ 2.9 um of nor gate and 2 fF at fanout 2
cwire gate_b vss 2f $ 10 um of metal2 to the tap buffer beside it
.ends tap_gate

.subckt tap_gate_delayed fire clk en gate_b vdd vss

* clock delay
* the ck1 flop samples fire_early 300 ps after ck4, less fire_early's clock-to-output, which left
* under 100 ps of setup at ss_hot. two inverters move its edge later by a delay that grows with the
* corner, and the gate still settles long before its tap rises again
xck1p clkd_b clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
xck1n clkd_b clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xck2p clkd clkd_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ 2.4 um of flop clock gate
xck2n clkd clkd_b vss vss sg13_lv_nmos w=0.6u l=0.13u $ 2.4 um of flop clock gate

xflop fire clkd en gate_b vdd vss tap_gate
.ends tap_gate_delayed
