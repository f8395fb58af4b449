.subckt weaveedge ref en rst_n trig pol range_hi ibias outp outn lock vdd vss

* delay-locked line, loop and tap buffers
xdll ref en arm preset ibias fire_early fire_late vctrl ckin tck0 tck1 tck2 tck4 tck8 tck10 tck16
+ t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 vdd vss dll

* lock detection and the controller clock
xdetector ckin tck1 tck8 tck16 early late harmonic vdd vss lock_detector
xdivider tck0 en clk_ctl vdd vss clock_divider

* start-up, arming and lock logic
xcontroller clk_ctl en rst_n early late harmonic preset arm lock_q vdd vss controller
xlock lock_q lock vdd vss lock_driver

* pulse path
xwindow tck2 tck4 tck10 trig pol range_hi en fire_early fire_late pu_b pol_q range_q vdd vss fire_window
xcombiner t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 pu_b pb1 pb2 nb1 nb2 vdd vss edge_combiner
xpredriver_p pb2 pb1 nb1 nb2 pol_q dp vdd vss predriver
xpredriver_n nb1 nb2 pb2 pb1 pol_q dn vdd vss predriver
xbridge dp dn range_q en outp outn vdd vss hbridge
.ends weaveedge
