.subckt delay_control vctrl en nbias vcn vcp vdd vss

* enable
xep en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum inverter
xen en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u $ minimum inverter

* control branch
* the branch runs at a quarter of the starve current, because at 1:12 the diodes settled about 3 pF
* of starve gates so slowly that the line overshot by 59 ps after acquisition at tt
* the fixed leg sets the delay at low vctrl and keeps the loop's delay slope gentle at lock
xfixed vcp nbias vss vss sg13_lv_nmos w=18u l=1u ng=9 $ nine units of the bias diode, 180 uA
xdiode vcp vcp vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9 $ 1:4 against the 72u starve device, for a vcp pole near 2 ns
xinput vcp vctrl source vss sg13_lv_nmos w=12u l=0.13u ng=6 $ degeneration dominates, small vgs spread
xrs source sw vss rppd w=1.5u l=8u $ full-control current for the ss_hot reach, three times the 1:12 branch
xsw sw en vss vss sg13_lv_nmos w=12u l=0.13u ng=6 $ under 20 mV at the full vctrl current

* supply compensation
* at a fixed starve bias the stage gets faster as vdd rises, about 0.85 ps/mV on ck15 at tt.
* this leg feeds the diode node from vdd with its gate on nbias, so the diode current falls as
* vdd rises and cancels most of that once settled near the tt lock point. it settles with
* the starve gate load on vcp over several ns, so it does not correct a fast supply step
xsub vcp nbias limit vdd sg13_lv_pmos w=15u l=1u ng=3 $ slope from the vdd sensitivity at lock, long for a steady vt
xlimit limit vcp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ caps the leg at 4/3 of the diode current, so the line never stalls at ff_cold

* replica starve pair, so the nmos starve current copies the pmos one
xrsp vcn vcp vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9 $ same as the diode
xrsn vcn vcn vss vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 1:4 against the 40u starve device

* off state
xoffp vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ pulls vcp to vdd while disabled
xoffn vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u $ pulls vcn to vss while disabled

* decoupling
xcp vcp vdd cap_cmim w=10u l=10u $ about 150 fF, keeps vcp on vdd for fast supply steps
xcn vcn vss cap_cmim w=10u l=10u $ about 150 fF
.ends delay_control
