predriver first gate against a combiner-like dip, peak of its output

.param wdip=100p edge=30p rise=60p low=0.2 tdip=1n
vsupply vdd 0 {vdd}
vdip dip 0 pwl(0 {vdd} {tdip} {vdd} {tdip+edge} {low}
+ {tdip+wdip+edge*(vdd-0.6)/(vdd-low)-rise*(0.6-low)/(vdd-low)} {low}
+ {tdip+wdip+edge*(vdd-0.6)/(vdd-low)-rise*(0.6-low)/(vdd-low)+rise} {vdd})

* gate 1 is 1.5/0.3 um into 1.2/0.6 um, gate 2 is 3/0.6 um into the same, gate 3 is 3/0.6 um into 2.4/1.2 um
xp1 a1 dip vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2
xn1 a1 dip 0 0 sg13_lv_nmos w=0.3u l=0.13u
xp1l b1 a1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn1l b1 a1 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp2 a2 dip vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
xn2 a2 dip 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp2l b2 a2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2l b2 a2 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp3 a3 dip vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3
xn3 a3 dip 0 0 sg13_lv_nmos w=0.6u l=0.13u
xp3l b3 a3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
xn3l b3 a3 0 0 sg13_lv_nmos w=1.2u l=0.13u

.control
set num_threads=1
foreach width 120e-12 100e-12 90e-12 80e-12 76e-12 70e-12 60e-12
  alterparam wdip = $width
  reset
  tran 1p 1.5n
  meas tran supply avg v(vdd) from=0 to=1n
  let dip_ps = $width/1p
  foreach k 1 2 3
    meas tran top max v(a$k) from=1n to=1.5n
    let peak = top/supply
    echo "dip $&dip_ps ps, gate $k, peak $&peak of the supply"
  end
  destroy all
end
.endc
.end
