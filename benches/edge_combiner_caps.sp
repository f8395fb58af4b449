* edge combiner node capacitance: the charge that each of pb1 pb2 nb1 nb2 gives up over a full fall, over vdd
* copy a is the combiner alone, copy b has both predrivers on its nodes as in design/weaveedge.spice;
* the terms and pull-ups are off, so only the weak keeper draws current while a node is low

.include "$ROOT/design/predriver.spice"

vsup vdd 0 {vdd}
vt t_off 0 0
vc c_on 0 {vdd}
vpu pu_b 0 {vdd}
vpol pol_q 0 {vdd}

xa t_off t_off t_off t_off t_off t_off t_off t_off c_on c_on c_on c_on c_on c_on c_on c_on pu_b pb1a pb2a nb1a nb2a vdd 0 edge_combiner
xb t_off t_off t_off t_off t_off t_off t_off t_off c_on c_on c_on c_on c_on c_on c_on c_on pu_b pb1b pb2b nb1b nb2b vdd 0 edge_combiner
xpredriver_p pb2b pb1b nb1b nb2b pol_q dp vdd 0 predriver
xpredriver_n nb1b nb2b pb2b pb1b pol_q dn vdd 0 predriver
cdp dp 0 200f
cdn dn 0 200f

* each node falls from vdd to 0 in 40 ps at its own time, 500 ps apart
vpb1a pb1a 0 pwl(0 {vdd} 0.1n {vdd} 0.14n 0)
vpb2a pb2a 0 pwl(0 {vdd} 0.6n {vdd} 0.64n 0)
vnb1a nb1a 0 pwl(0 {vdd} 1.1n {vdd} 1.14n 0)
vnb2a nb2a 0 pwl(0 {vdd} 1.6n {vdd} 1.64n 0)
vpb1b pb1b 0 pwl(0 {vdd} 0.1n {vdd} 0.14n 0)
vpb2b pb2b 0 pwl(0 {vdd} 0.6n {vdd} 0.64n 0)
vnb1b nb1b 0 pwl(0 {vdd} 1.1n {vdd} 1.14n 0)
vnb2b nb2b 0 pwl(0 {vdd} 1.6n {vdd} 1.64n 0)

.control
set num_threads=1
tran 0.5p 2.0n 0 0.5p
* charge from 10 ps before each fall to 90 ps after it (the keeper adds under 1 fC)
meas tran qpb1a integ i(vpb1a) from=0.09n to=0.23n
meas tran qpb2a integ i(vpb2a) from=0.59n to=0.73n
meas tran qnb1a integ i(vnb1a) from=1.09n to=1.23n
meas tran qnb2a integ i(vnb2a) from=1.59n to=1.73n
meas tran qpb1b integ i(vpb1b) from=0.09n to=0.23n
meas tran qpb2b integ i(vpb2b) from=0.59n to=0.73n
meas tran qnb1b integ i(vnb1b) from=1.09n to=1.23n
meas tran qnb2b integ i(vnb2b) from=1.59n to=1.73n
let swing = v(vdd)[0]
let pb1_ff = qpb1a/swing/1f
let pb2_ff = qpb2a/swing/1f
let nb1_ff = qnb1a/swing/1f
let nb2_ff = qnb2a/swing/1f
let pb1_with_predrivers_ff = qpb1b/swing/1f
let pb2_with_predrivers_ff = qpb2b/swing/1f
let nb1_with_predrivers_ff = qnb1b/swing/1f
let nb2_with_predrivers_ff = qnb2b/swing/1f
print pb1_ff pb2_ff nb1_ff nb2_ff pb1_with_predrivers_ff pb2_with_predrivers_ff nb1_with_predrivers_ff nb2_with_predrivers_ff
.endc
.end
