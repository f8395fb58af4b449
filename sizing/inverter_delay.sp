predriver first-stage threshold and tapered inverter delay

vsup vdd 0 {vdd}

* switching threshold against nmos width, pmos fixed at 1 um
vin in 0 0.6
xmn1 o1 in 0 0 sg13_lv_nmos w=1u l=0.13u
xmp1 o1 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn2 o2 in 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmp2 o2 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn3 o3 in 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
xmp3 o3 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn4 o4 in 0 0 sg13_lv_nmos w=1u l=0.13u
xmp4 o4 in vdd vdd sg13_lv_pmos w=2u l=0.13u

* fanout-2.6 chain, unit nmos 1 um and pmos 2 um, delay of the third stage
vp a0 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
xa1n a1 a0 0 0 sg13_lv_nmos w=1u l=0.13u
xa1p a1 a0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xa2n a2 a1 0 0 sg13_lv_nmos w=2.6u l=0.13u ng=2
xa2p a2 a1 vdd vdd sg13_lv_pmos w=5.2u l=0.13u ng=2
xa3n a3 a2 0 0 sg13_lv_nmos w=6.76u l=0.13u ng=4
xa3p a3 a2 vdd vdd sg13_lv_pmos w=13.5u l=0.13u ng=6
xa4n a4 a3 0 0 sg13_lv_nmos w=17.6u l=0.13u ng=8
xa4p a4 a3 vdd vdd sg13_lv_pmos w=35.2u l=0.13u ng=16

.control
set num_threads=1
dc vin 0 1.2 0.002
meas dc vm_n1p1 when v(o1)=v(in)
meas dc vm_n2p1 when v(o2)=v(in)
meas dc vm_n3p1 when v(o3)=v(in)
meas dc vm_n1p2 when v(o4)=v(in)
echo "threshold_n1_p1_v = $&vm_n1p1"
echo "threshold_n2_p1_v = $&vm_n2p1"
echo "threshold_n3_p1_v = $&vm_n3p1"
echo "threshold_n1_p2_v = $&vm_n1p2"
tran 1p 1.2n
let half = 0.5*v(vdd)
meas tran tr2 when v(a2)=0.6 rise=1
meas tran tf3 when v(a3)=0.6 fall=1
meas tran tf2 when v(a2)=0.6 fall=1
meas tran tr3 when v(a3)=0.6 rise=1
let d_fall = (tf3-tr2)/1p
let d_rise = (tr3-tf2)/1p
echo "fo26_delay_fall_ps = $&d_fall"
echo "fo26_delay_rise_ps = $&d_rise"
.endc
.end
