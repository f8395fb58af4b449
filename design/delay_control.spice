.subckt delay_control vctrl en vcn vcp vdd vss

* enable
xep en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xen en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u

* control branch
xdiode vcp vcp vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2
xinput vcp vctrl source vss sg13_lv_nmos w=6u l=0.13u ng=3
xrs source sw vss rppd w=1u l=1.2u
xrv vcp sw vss rhigh w=0.5u l=64u
xsw sw en vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* replica starve pair at one twenty-fourth, so the nmos starve current copies the pmos one
xrsp vcn vcp vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2
xrsn vcn vcn vss vss sg13_lv_nmos w=1u l=0.13u

* off state
xoffp vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffn vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* decoupling
xcp vcp vdd cap_cmim w=10u l=10u
xcn vcn vss cap_cmim w=10u l=10u
.ends delay_control
