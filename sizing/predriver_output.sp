predriver output inverter into one bridge bank, fed with an ideal pulse

.param width=100p
vsupply vdd 0 {vdd}
vin in 0 pulse({vdd} 0 100p 20p 20p {width-20p} 2n)

* the first cut's output inverter, then 1.5 and 2 times its size
xn1 out1 in 0 0 sg13_lv_nmos w=20u l=0.13u ng=8
xp1 out1 in vdd vdd sg13_lv_pmos w=42u l=0.13u ng=14
xn2 out2 in 0 0 sg13_lv_nmos w=30u l=0.13u ng=12
xp2 out2 in vdd vdd sg13_lv_pmos w=63u l=0.13u ng=21
xn3 out3 in 0 0 sg13_lv_nmos w=40u l=0.13u ng=16
xp3 out3 in vdd vdd sg13_lv_pmos w=84u l=0.13u ng=28
xb1 out1 0 vdd vdd op1 on1 vdd 0 hbridge
xb2 out2 0 vdd vdd op2 on2 vdd 0 hbridge
xb3 out3 0 vdd vdd op3 on3 vdd 0 hbridge
r1 op1 on1 100
r2 op2 on2 100
r3 op3 on3 100

.control
set num_threads=1
foreach pulse 100e-12 90e-12 80e-12 70e-12 60e-12 50e-12 40e-12
  alterparam width = $pulse
  reset
  tran 0.5p 0.6n
  meas tran supply avg v(vdd) from=0 to=90p
  let pulse_ps = $pulse/1p
  foreach k 1 2 3
    meas tran top max v(out$k) from=100p to=0.6n
    let peak = top/supply
    echo "pulse $&pulse_ps ps, inverter $k, peak $&peak of the supply"
  end
  destroy all
end
.endc
.end
