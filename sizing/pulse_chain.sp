narrowest full-swing pulse through eight equal inverters against fanout

vsupply vdd 0 {vdd}
.param width=100p
vin in 0 pulse(0 {vdd} 100p 30p 30p {width-30p} 2n)

* unit inverter, 1 um fingers
.subckt unit i o vdd
xn o i 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xp o i vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends

* eight stages, each loaded by fanout - 1 dummies besides the next stage
.subckt chain i o vdd fanout=1
x1 i o1 vdd unit
x2 o1 o2 vdd unit
x3 o2 o3 vdd unit
x4 o3 o4 vdd unit
x5 o4 o5 vdd unit
x6 o5 o6 vdd unit
x7 o6 o7 vdd unit
x8 o7 o vdd unit
x9 o o9 vdd unit
xd1 o1 d1 vdd unit m={fanout-1}
xd2 o2 d2 vdd unit m={fanout-1}
xd3 o3 d3 vdd unit m={fanout-1}
xd4 o4 d4 vdd unit m={fanout-1}
xd5 o5 d5 vdd unit m={fanout-1}
xd6 o6 d6 vdd unit m={fanout-1}
xd7 o7 d7 vdd unit m={fanout-1}
xd8 o d8 vdd unit m={fanout-1}
.ends

* a dummy multiplier of zero is refused, so fanout 1 carries a hundredth of a dummy
xfo1 in q1 vdd chain fanout=1.01
xfo2 in q2 vdd chain fanout=1.5
xfo3 in q3 vdd chain fanout=2
xfo4 in q4 vdd chain fanout=3

.control
set num_threads=1
let none = 1
let fanout1 = none
let fanout2 = none
let fanout3 = none
let fanout4 = none
* pulses from 200 ps down, so the last full swing found is the narrowest
foreach pulse 200e-12 170e-12 150e-12 130e-12 120e-12 110e-12 100e-12 90e-12 80e-12 70e-12 60e-12 50e-12
  alterparam width = $pulse
  reset
  tran 0.5p 1.5n
  meas tran supply avg v(vdd) from=0 to=90p
  meas tran top1 max v(q1) from=100p to=1.5n
  meas tran top2 max v(q2) from=100p to=1.5n
  meas tran top3 max v(q3) from=100p to=1.5n
  meas tran top4 max v(q4) from=100p to=1.5n
  if top1 >= 0.9*supply
    let fanout1 = $pulse*1e12
  end
  if top2 >= 0.9*supply
    let fanout2 = $pulse*1e12
  end
  if top3 >= 0.9*supply
    let fanout3 = $pulse*1e12
  end
  if top4 >= 0.9*supply
    let fanout4 = $pulse*1e12
  end
  destroy all
end
* none left at 1 means no pulse up to 200 ps passed
if fanout1 = none
  echo "note: fanout 1 passed no pulse up to 200 ps"
else
  echo "narrowest_fanout1_ps = $&fanout1"
end
if fanout2 = none
  echo "note: fanout 1.5 passed no pulse up to 200 ps"
else
  echo "narrowest_fanout1_5_ps = $&fanout2"
end
if fanout3 = none
  echo "note: fanout 2 passed no pulse up to 200 ps"
else
  echo "narrowest_fanout2_ps = $&fanout3"
end
if fanout4 = none
  echo "note: fanout 3 passed no pulse up to 200 ps"
else
  echo "narrowest_fanout3_ps = $&fanout4"
end
.endc
.end
