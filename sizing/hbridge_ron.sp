hbridge segment on-resistance against width
* one tri-state segment per side, data device at the pin, enable device at the rail (twice as wide)
* the pin is held at the level it sits at during a lobe: 0.3 V on the low side, vdd - 0.3 V on the high side

vsup vdd 0 {vdd}
vlow pinn 0 0.3
vhigh pinp 0 {vdd-0.3}

xmnd pinn vdd midn 0 sg13_lv_nmos w=10u l=0.13u ng=4
xmne midn vdd 0 0 sg13_lv_nmos w=20u l=0.13u ng=8
xmpd pinp 0 midp vdd sg13_lv_pmos w=10u l=0.13u ng=4
xmpe midp 0 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8

.control
set num_threads=1
op
let rn = 0.3/abs(i(vlow))
let rp = 0.3/abs(i(vhigh))
echo "ron_nmos_10u_ohm = $&rn"
echo "ron_pmos_10u_ohm = $&rp"
let wn = rn*10/46
let wp = rp*10/46
echo "width_nmos_46ohm_um = $&wn"
echo "width_pmos_46ohm_um = $&wp"
.endc
.end
