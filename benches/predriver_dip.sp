* weaveedge predriver dip bench: the narrowest combiner dip that one predriver passes at full swing

.param wdip=100p edge=30p rise=60p low=0.2 tdip=1n
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpol pol_q 0 {vdd}

* a combiner-like dip, wdip wide at 0.6 V, on position 1 of one predriver and position 2 of the other
* each predriver drives its own bridge, whose other side is held idle
vdip dip 0 pwl(0 {vdd} {tdip} {vdd} {tdip+edge} {low}
+ {tdip+wdip+edge*(vdd-0.6)/(vdd-low)-rise*(0.6-low)/(vdd-low)} {low}
+ {tdip+wdip+edge*(vdd-0.6)/(vdd-low)-rise*(0.6-low)/(vdd-low)+rise} {vdd})
xfirst dip vdd vdd vdd pol_q out1 vdd 0 predriver
xsecond vdd dip vdd vdd pol_q out2 vdd 0 predriver
xbridge1 out1 0 vdd vdd outp1 outn1 vdd 0 hbridge
xbridge2 out2 0 vdd vdd outp2 outn2 vdd 0 hbridge
rload1 outp1 outn1 100
rload2 outp2 outn2 100

.control
set num_threads=1
save v(out1) v(out2) v(vdd)
let none = 1
let first = none
let second = none

* widths from 200 ps down, so the last full swing found is the narrowest
foreach width 200e-12 170e-12 150e-12 130e-12 110e-12 100e-12 90e-12 80e-12 75e-12 70e-12 65e-12 60e-12 55e-12 50e-12
  alterparam wdip = $width
  reset
  tran 1p 2n 0 2p
  meas tran supply avg v(vdd) from=0 to=1n
  meas tran top1 max v(out1) from=1n to=2n
  meas tran top2 max v(out2) from=1n to=2n
  if top1 >= 0.9*supply
    let first = $width*1e12
  end
  if top2 >= 0.9*supply
    let second = $width*1e12
  end
  destroy all
end

* none left at 1 means no width passed
if first = none
  echo "note: position 1 passed no dip up to 200 ps"
else
  echo "dip_min_first_ps = $&first"
end
if second = none
  echo "note: position 2 passed no dip up to 200 ps"
else
  echo "dip_min_second_ps = $&second"
end

* output width at vdd/2 against a 130 ps dip, near the width of the 120 ps terms' dips
alterparam wdip = 130e-12
reset
tran 1p 2n 0 2p
meas tran supply avg v(vdd) from=0 to=1n
let half = supply/2
meas tran top1 max v(out1) from=1n to=2n
meas tran top2 max v(out2) from=1n to=2n
if top1 >= 0.9*supply
  meas tran lead1 when v(out1)=$&half rise=1
  meas tran trail1 when v(out1)=$&half fall=1
  let stretch = (trail1-lead1)/1p-130
  echo "stretch_first_ps = $&stretch"
else
  echo "note: position 1 gave no full swing for a 130 ps dip"
end
if top2 >= 0.9*supply
  meas tran lead2 when v(out2)=$&half rise=1
  meas tran trail2 when v(out2)=$&half fall=1
  let stretch = (trail2-lead2)/1p-130
  echo "stretch_second_ps = $&stretch"
else
  echo "note: position 2 gave no full swing for a 130 ps dip"
end
.endc
.end
