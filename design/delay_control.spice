.subckt delay_control vctrl en nbias vcn vcp vdd vss

* enable
xep en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
xen en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter

* control branch
* a fixed leg of 60 uA from the bias mirror carries about 80 % of the current at lock, so the
* loop sees a gentle delay slope and the delay does not follow the resistors
xfixed vcp nbias vss vss sg13_lv_nmos w=6u l=1u ng=3 $ three units of the bias diode, 60 uA
xdiode vcp vcp vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 $ two fingers of the 52u starve device, ratio 1:8
xinput vcp vctrl source vss sg13_lv_nmos w=4u l=0.13u ng=2 $ degeneration dominates, small vgs spread
xrs source sw vss rppd w=0.5u l=6u $ about 1 mA/V of starve current per volt of vctrl at tt
xsw sw en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ under 20 mV at the full vctrl current

* replica starve pair, so the nmos starve current copies the pmos one
xrsp vcn vcp vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 $ same as the diode
xrsn vcn vcn vss vss sg13_lv_nmos w=3u l=0.13u $ one finger of the 24u starve device, ratio 1:8

* off state
xoffp vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ pulls vcp to vdd while disabled
xoffn vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ pulls vcn to vss while disabled

* decoupling
xcp vcp vdd cap_cmim w=10u l=10u $ about 150 fF, keeps vcp on vdd for fast supply steps
xcn vcn vss cap_cmim w=10u l=10u $ about 150 fF
.ends delay_control
