* next stages of the dll outputs, as in the macro
* the predrivers load the combiner nodes, which stay high while no ec copy fires, so they are left out
xlock ckin tck1 tck8 tck16 early late harmonic vdd 0 lock_detector
xdivider tck0 en clk_ctl vdd 0 clock_divider
xfire tck2 tck4 tck10 0 0 0 en fire_early fire_late pu_b pol_q range_q vdd 0 fire_window
xcombiner t1 t2 t4 t6 t8 t10 t12 t14 c2 c4 c6 c8 c10 c12 c14 c15 pu_b pb1 pb2 nb1 nb2 vdd 0 edge_combiner
