gm/id, current density and ft of sg13_lv devices at l = 0.13u

* one micron of width, drain at half the supply
vdn dn 0 {vdd/2}
vgn gn 0 0
xmn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

vsp sp 0 {vdd}
vdp dp 0 {vdd/2}
vgp gp sp 0
xmp dp gp sp sp sg13_lv_pmos w=1u l=0.13u ng=1

.option method=gear
.control
set num_threads=1
save vdn#branch vdp#branch @n.xmn.nsg13_lv_nmos[gm] @n.xmp.nsg13_lv_pmos[gm]
save @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgdol]
save @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgdol]
dc vgn 0 1.32 0.005
let idn = -vdn#branch
let cgn = @n.xmn.nsg13_lv_nmos[cgg] + @n.xmn.nsg13_lv_nmos[cgsol] + @n.xmn.nsg13_lv_nmos[cgdol]
let gmidn = @n.xmn.nsg13_lv_nmos[gm] / idn
let ftn = @n.xmn.nsg13_lv_nmos[gm] / (2 * pi * cgn)
let gate_cap_n_ff = 1e15 * cgn[120]
echo "begin table sg13_lv_nmos w=1u l=0.13u vds=vdd/2"
echo "vgs_v gm_id_per_v id_ua_per_um ft_ghz"
let k = 50
while k <= 240
  let vg = 0.005 * k
  let a = gmidn[k]
  let b = 1e6 * idn[k]
  let c = 1e-9 * ftn[k]
  echo "$&vg $&a $&b $&c"
  let k = k + 20
end
echo "end table"
echo "gate_cap_nmos_ff_per_um = $&gate_cap_n_ff"
destroy all

dc vgp 0 -1.32 -0.005
let idp = vdp#branch
let cgp = @n.xmp.nsg13_lv_pmos[cgg] + @n.xmp.nsg13_lv_pmos[cgsol] + @n.xmp.nsg13_lv_pmos[cgdol]
let gmidp = @n.xmp.nsg13_lv_pmos[gm] / idp
let ftp = @n.xmp.nsg13_lv_pmos[gm] / (2 * pi * cgp)
echo "begin table sg13_lv_pmos w=1u l=0.13u vsd=vdd/2"
echo "vsg_v gm_id_per_v id_ua_per_um ft_ghz"
let k = 50
while k <= 240
  let vg = 0.005 * k
  let a = gmidp[k]
  let b = 1e6 * idp[k]
  let c = 1e-9 * ftp[k]
  echo "$&vg $&a $&b $&c"
  let k = k + 20
end
echo "end table"
.endc
.end
