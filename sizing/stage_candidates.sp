stage candidates for the supply sensitivity (R14): loaded stage delay and vdd sensitivity against vctrl

* each candidate has its own supply, receiver, bias, control, five loaded stages and a stage of
* twelve in parallel that loads vcn and vcp as the other stages of the line do. every supply is
* vdd plus v(dv), stepped with a 40 ps edge at v(ts_X) ns, so the step of each candidate can be
* set 200 ps before the edge measured on it. the ref pulse is short so that the falling edge
* comes through within the run

vdv dv 0 dc 0
ven en_src 0 {vdd}
ren en_src en 1k
vctl vctrl 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 50p 40p 40p 260p 960p)

* (a): longer starve devices, and a control whose diode and replica have the same length
.subckt stage_a in_p in_n out_p out_n vcn vcp vdd vss
xsp_p top_p vcp vdd vdd sg13_lv_pmos w=90u l=0.2u ng=30 $ 1.25 times the committed width for the longer channel, full control under 50 ps at ss
xip_p out_p in_n top_p vdd sg13_lv_pmos w=8.7u l=0.13u ng=6
xin_p out_p in_n bot_p vss sg13_lv_nmos w=6u l=0.13u ng=4
xsn_p bot_p vcn vss vss sg13_lv_nmos w=50u l=0.2u ng=20 $ as the pmos
xsp_n top_n vcp vdd vdd sg13_lv_pmos w=90u l=0.2u ng=30 $ as on the p side
xip_n out_n in_p top_n vdd sg13_lv_pmos w=8.7u l=0.13u ng=6
xin_n out_n in_p bot_n vss sg13_lv_nmos w=6u l=0.13u ng=4
xsn_n bot_n vcn vss vss sg13_lv_nmos w=50u l=0.2u ng=20 $ as on the p side
xkp_p out_p out_n vdd vdd sg13_lv_pmos w=0.87u l=0.13u
xkn_p out_p out_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xkp_n out_n out_p vdd vdd sg13_lv_pmos w=0.87u l=0.13u
xkn_n out_n out_p vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends stage_a

.subckt control_a vctrl en nbias vcn vcp vdd vss
xep en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xen en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u
xfloor vcp nbias vss vss sg13_lv_nmos w=2u l=1u m=4 $ floor leg, 80 uA
xdiode vcp vcp vdd vdd sg13_lv_pmos w=22u l=0.2u ng=10 $ 1:4 against the starve device, same length
xinput vcp vctrl source vss sg13_lv_nmos w=36u l=0.13u ng=12 $ three times the committed input, full control under 50 ps at ss without the fixed leg
xrs source sw vss rppd w=4u l=3u $ 0.75 squares against the committed 5.3, for the same reason
xsw sw en vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ small drop at the larger current
xrsp vcn vcp vdd vdd sg13_lv_pmos w=22u l=0.2u ng=10 $ as the diode
xrsn vcn vcn vss vss sg13_lv_nmos w=12u l=0.2u ng=4 $ 1:4 against the starve device
xoffp vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffn vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xcn vcn vss cap_cmim w=10u l=10u
.ends control_a

* (b) and (c): floor leg and vctrl leg; (b) adds the feed-forward leg
.subckt control_b vctrl en nbias vcn vcp vdd vss
xep en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xen en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u
xfloor vcp nbias vss vss sg13_lv_nmos w=2u l=1u m=5 $ floor leg, 100 uA: least control 72 ps or more at ff_cold, 102 ps or less at ss_cold
xdiode vcp vcp vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
xinput vcp vctrl source vss sg13_lv_nmos w=36u l=0.13u ng=12 $ three times the committed input, full control under 50 ps at ss without the fixed leg
xrs source sw vss rppd w=4u l=3u $ 0.75 squares against the committed 5.3, for the same reason
xsw sw en vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ small drop at the larger current
xrsp vcn vcp vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
xrsn vcn vcn vss vss sg13_lv_nmos w=7u l=0.13u ng=4 $ narrower than 1:4, rise and fall within about 5 ps at ss_cold (10u gave 11 ps)
xoffp vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffn vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xcn vcn vss cap_cmim w=10u l=10u
xsub vcp nbias limit vdd sg13_lv_pmos w=8u l=1u ng=2 $ feed-forward leg, about half the committed one so that the floor survives at ff_cold
xlimit limit vcp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ caps the leg at 4/3 of the diode current, as committed
.ends control_b

.subckt control_c vctrl en nbias vcn vcp vdd vss
xep en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xen en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u
xfloor vcp nbias vss vss sg13_lv_nmos w=2u l=1u m=5 $ floor leg, 100 uA: least control 72 ps or more at ff_cold, 102 ps or less at ss_cold
xdiode vcp vcp vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
xinput vcp vctrl source vss sg13_lv_nmos w=36u l=0.13u ng=12 $ three times the committed input, full control under 50 ps at ss without the fixed leg
xrs source sw vss rppd w=4u l=3u $ 0.75 squares against the committed 5.3, for the same reason
xsw sw en vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ small drop at the larger current
xrsp vcn vcp vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
xrsn vcn vcn vss vss sg13_lv_nmos w=7u l=0.13u ng=4 $ narrower than 1:4, rise and fall within about 5 ps at ss_cold (10u gave 11 ps)
xoffp vcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffn vcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xcn vcn vss cap_cmim w=10u l=10u
.ends control_c

.include "$ROOT/sizing/tap_load.inc"

* candidate d: the design as committed (design/delay_stage.spice and design/delay_control.spice)
vts_d ts_d 0 dc -1
bsup_d vdd_d 0 v = {vdd} + v(dv) * min(max((time - v(ts_d) * 1e-9) / 40e-12, 0), 1)
vbs_d vb_d 0 {vdd}
ib_d vb_d ib_d 20u
xbias_d ib_d en nb_d vdd_d 0 bias
rref_d ref_src ref_d 50
xrx_d ref_d en d_ip d_in vdd_d 0 ref_receiver
xctl_d vctrl en nb_d vcn_d vcp_d vdd_d 0 delay_control
xs0_d d_ip d_in d_p0 d_n0 vcn_d vcp_d vdd_d 0 delay_stage
xs1_d d_p0 d_n0 d_p1 d_n1 vcn_d vcp_d vdd_d 0 delay_stage
xl1p_d d_p1 vdd_d 0 tap_load
xl1n_d d_n1 vdd_d 0 tap_load
xs2_d d_p1 d_n1 d_p2 d_n2 vcn_d vcp_d vdd_d 0 delay_stage
xl2p_d d_p2 vdd_d 0 tap_load
xl2n_d d_n2 vdd_d 0 tap_load
xs3_d d_p2 d_n2 d_p3 d_n3 vcn_d vcp_d vdd_d 0 delay_stage
xl3p_d d_p3 vdd_d 0 tap_load
xl3n_d d_n3 vdd_d 0 tap_load
xs4_d d_p3 d_n3 d_p4 d_n4 vcn_d vcp_d vdd_d 0 delay_stage
xl4p_d d_p4 vdd_d 0 tap_load
xl4n_d d_n4 vdd_d 0 tap_load
xs5_d d_p4 d_n4 d_p5 d_n5 vcn_d vcp_d vdd_d 0 delay_stage
xidle_d vdd_d 0 d_ip_idle d_in_idle vcn_d vcp_d vdd_d 0 delay_stage m=12

* candidate a: (a) starve devices at l=0.2u, 90u and 50u, so they limit the current; floor leg of 80 uA and a vctrl leg, no supply leg
vts_a ts_a 0 dc -1
bsup_a vdd_a 0 v = {vdd} + v(dv) * min(max((time - v(ts_a) * 1e-9) / 40e-12, 0), 1)
vbs_a vb_a 0 {vdd}
ib_a vb_a ib_a 20u
xbias_a ib_a en nb_a vdd_a 0 bias
rref_a ref_src ref_a 50
xrx_a ref_a en a_ip a_in vdd_a 0 ref_receiver
xctl_a vctrl en nb_a vcn_a vcp_a vdd_a 0 control_a
xs0_a a_ip a_in a_p0 a_n0 vcn_a vcp_a vdd_a 0 stage_a
xs1_a a_p0 a_n0 a_p1 a_n1 vcn_a vcp_a vdd_a 0 stage_a
xl1p_a a_p1 vdd_a 0 tap_load
xl1n_a a_n1 vdd_a 0 tap_load
xs2_a a_p1 a_n1 a_p2 a_n2 vcn_a vcp_a vdd_a 0 stage_a
xl2p_a a_p2 vdd_a 0 tap_load
xl2n_a a_n2 vdd_a 0 tap_load
xs3_a a_p2 a_n2 a_p3 a_n3 vcn_a vcp_a vdd_a 0 stage_a
xl3p_a a_p3 vdd_a 0 tap_load
xl3n_a a_n3 vdd_a 0 tap_load
xs4_a a_p3 a_n3 a_p4 a_n4 vcn_a vcp_a vdd_a 0 stage_a
xl4p_a a_p4 vdd_a 0 tap_load
xl4n_a a_n4 vdd_a 0 tap_load
xs5_a a_p4 a_n4 a_p5 a_n5 vcn_a vcp_a vdd_a 0 stage_a
xidle_a vdd_a 0 a_ip_idle a_in_idle vcn_a vcp_a vdd_a 0 stage_a m=12

* candidate b: (b) the committed stage with a floor leg of 100 uA, a wider vctrl leg and a feed-forward leg from vdd into vcp with no decoupling to slow it
vts_b ts_b 0 dc -1
bsup_b vdd_b 0 v = {vdd} + v(dv) * min(max((time - v(ts_b) * 1e-9) / 40e-12, 0), 1)
vbs_b vb_b 0 {vdd}
ib_b vb_b ib_b 20u
xbias_b ib_b en nb_b vdd_b 0 bias
rref_b ref_src ref_b 50
xrx_b ref_b en b_ip b_in vdd_b 0 ref_receiver
xctl_b vctrl en nb_b vcn_b vcp_b vdd_b 0 control_b
xs0_b b_ip b_in b_p0 b_n0 vcn_b vcp_b vdd_b 0 delay_stage
xs1_b b_p0 b_n0 b_p1 b_n1 vcn_b vcp_b vdd_b 0 delay_stage
xl1p_b b_p1 vdd_b 0 tap_load
xl1n_b b_n1 vdd_b 0 tap_load
xs2_b b_p1 b_n1 b_p2 b_n2 vcn_b vcp_b vdd_b 0 delay_stage
xl2p_b b_p2 vdd_b 0 tap_load
xl2n_b b_n2 vdd_b 0 tap_load
xs3_b b_p2 b_n2 b_p3 b_n3 vcn_b vcp_b vdd_b 0 delay_stage
xl3p_b b_p3 vdd_b 0 tap_load
xl3n_b b_n3 vdd_b 0 tap_load
xs4_b b_p3 b_n3 b_p4 b_n4 vcn_b vcp_b vdd_b 0 delay_stage
xl4p_b b_p4 vdd_b 0 tap_load
xl4n_b b_n4 vdd_b 0 tap_load
xs5_b b_p4 b_n4 b_p5 b_n5 vcn_b vcp_b vdd_b 0 delay_stage
xidle_b vdd_b 0 b_ip_idle b_in_idle vcn_b vcp_b vdd_b 0 delay_stage m=12

* candidate c: (c) regulated line supply: the committed stage and the control of (b) without its leg, on an ideal regulator of 0.98 V with 100 mV of dropout
vts_c ts_c 0 dc -1
bsup_c vdd_c 0 v = {vdd} + v(dv) * min(max((time - v(ts_c) * 1e-9) / 40e-12, 0), 1)
* ideal regulator: 0.98 V, or 100 mV under its supply when that is lower
breg_c vreg_c 0 v = min(v(vdd_c) - 0.1, 0.98)
vbs_c vb_c 0 {vdd}
ib_c vb_c ib_c 20u
xbias_c ib_c en nb_c vreg_c 0 bias
rref_c ref_src ref_c 50
xrx_c ref_c en c_ip c_in vreg_c 0 ref_receiver
xctl_c vctrl en nb_c vcn_c vcp_c vreg_c 0 control_c
xs0_c c_ip c_in c_p0 c_n0 vcn_c vcp_c vreg_c 0 delay_stage
xs1_c c_p0 c_n0 c_p1 c_n1 vcn_c vcp_c vreg_c 0 delay_stage
xl1p_c c_p1 vreg_c 0 tap_load
xl1n_c c_n1 vreg_c 0 tap_load
xs2_c c_p1 c_n1 c_p2 c_n2 vcn_c vcp_c vreg_c 0 delay_stage
xl2p_c c_p2 vreg_c 0 tap_load
xl2n_c c_n2 vreg_c 0 tap_load
xs3_c c_p2 c_n2 c_p3 c_n3 vcn_c vcp_c vreg_c 0 delay_stage
xl3p_c c_p3 vreg_c 0 tap_load
xl3n_c c_n3 vreg_c 0 tap_load
xs4_c c_p3 c_n3 c_p4 c_n4 vcn_c vcp_c vreg_c 0 delay_stage
xl4p_c c_p4 vreg_c 0 tap_load
xl4n_c c_n4 vreg_c 0 tap_load
xs5_c c_p4 c_n4 c_p5 c_n5 vcn_c vcp_c vreg_c 0 delay_stage
xidle_c vreg_c 0 c_ip_idle c_in_idle vcn_c vcp_c vreg_c 0 delay_stage m=12

* reltol is tightened after the operating point, which does not converge with it for four candidates at once,
* and a 10 gohm shunt on every node lets the operating point converge at ss_cold
.option method=gear rshunt=1e10
.control
set num_threads=1
save vdd_d d_p2 d_p3 a_p2 a_p3 b_p2 b_p3 c_p2 c_p3
op
let vnom_op = v(vdd_d)
set vnom_text = $&vnom_op
destroy all
option reltol=1e-4

* least and full control, delay only
foreach vc 0 9
  let vcv = $vc
  if vcv > 5
    let vcv = $vnom_text
  end
  alter vctl dc = $&vcv
  tran 2p 1.1n
  let hv = $vnom_text / 2
  let dr_d = 0
  meas tran dr_d trig v(d_p2) val=$&hv rise=1 targ v(d_p3) val=$&hv rise=1
  let df_d = 0
  meas tran df_d trig v(d_p2) val=$&hv fall=1 targ v(d_p3) val=$&hv fall=1
  let dr_a = 0
  meas tran dr_a trig v(a_p2) val=$&hv rise=1 targ v(a_p3) val=$&hv rise=1
  let df_a = 0
  meas tran df_a trig v(a_p2) val=$&hv fall=1 targ v(a_p3) val=$&hv fall=1
  let dr_b = 0
  meas tran dr_b trig v(b_p2) val=$&hv rise=1 targ v(b_p3) val=$&hv rise=1
  let df_b = 0
  meas tran df_b trig v(b_p2) val=$&hv fall=1 targ v(b_p3) val=$&hv fall=1
  let dr_c = 0
  meas tran dr_c trig v(c_p2) val=$&hv rise=1 targ v(c_p3) val=$&hv rise=1
  let df_c = 0
  meas tran df_c trig v(c_p2) val=$&hv fall=1 targ v(c_p3) val=$&hv fall=1
  echo "cand_row $vc nom 0 $&dr_d $&df_d $&dr_a $&df_a $&dr_b $&df_b $&dr_c $&df_c"
  destroy all
end

* sensitivity points: nominal, then static plus and minus 15 mV, then a step 200 ps before
* the rising and before the falling edge at p2 of each candidate
foreach vc 0.35 0.45 0.55 0.65 0.75
  alter vctl dc = $vc
  alter vdv dc = 0
  alter vts_d dc = -1
  alter vts_a dc = -1
  alter vts_b dc = -1
  alter vts_c dc = -1
  tran 2p 1.1n
  let hv = $vnom_text / 2
  let dr_d = 0
  meas tran dr_d trig v(d_p2) val=$&hv rise=1 targ v(d_p3) val=$&hv rise=1
  let df_d = 0
  meas tran df_d trig v(d_p2) val=$&hv fall=1 targ v(d_p3) val=$&hv fall=1
  let tr_d = 0
  let tf_d = 0
  meas tran tr_d when v(d_p2)=$&hv rise=1
  meas tran tf_d when v(d_p2)=$&hv fall=1
  let tsr_d = (tr_d - 200p) * 1e9
  let tsf_d = (tf_d - 200p) * 1e9
  set tsr_d = $&tsr_d
  set tsf_d = $&tsf_d
  let dr_a = 0
  meas tran dr_a trig v(a_p2) val=$&hv rise=1 targ v(a_p3) val=$&hv rise=1
  let df_a = 0
  meas tran df_a trig v(a_p2) val=$&hv fall=1 targ v(a_p3) val=$&hv fall=1
  let tr_a = 0
  let tf_a = 0
  meas tran tr_a when v(a_p2)=$&hv rise=1
  meas tran tf_a when v(a_p2)=$&hv fall=1
  let tsr_a = (tr_a - 200p) * 1e9
  let tsf_a = (tf_a - 200p) * 1e9
  set tsr_a = $&tsr_a
  set tsf_a = $&tsf_a
  let dr_b = 0
  meas tran dr_b trig v(b_p2) val=$&hv rise=1 targ v(b_p3) val=$&hv rise=1
  let df_b = 0
  meas tran df_b trig v(b_p2) val=$&hv fall=1 targ v(b_p3) val=$&hv fall=1
  let tr_b = 0
  let tf_b = 0
  meas tran tr_b when v(b_p2)=$&hv rise=1
  meas tran tf_b when v(b_p2)=$&hv fall=1
  let tsr_b = (tr_b - 200p) * 1e9
  let tsf_b = (tf_b - 200p) * 1e9
  set tsr_b = $&tsr_b
  set tsf_b = $&tsf_b
  let dr_c = 0
  meas tran dr_c trig v(c_p2) val=$&hv rise=1 targ v(c_p3) val=$&hv rise=1
  let df_c = 0
  meas tran df_c trig v(c_p2) val=$&hv fall=1 targ v(c_p3) val=$&hv fall=1
  let tr_c = 0
  let tf_c = 0
  meas tran tr_c when v(c_p2)=$&hv rise=1
  meas tran tf_c when v(c_p2)=$&hv fall=1
  let tsr_c = (tr_c - 200p) * 1e9
  let tsf_c = (tf_c - 200p) * 1e9
  set tsr_c = $&tsr_c
  set tsf_c = $&tsf_c
  echo "cand_row $vc nom 0 $&dr_d $&df_d $&dr_a $&df_a $&dr_b $&df_b $&dr_c $&df_c"
  destroy all
  foreach dv 0.015 -0.015
    alter vdv dc = $dv
    alter vts_d dc = -1
    alter vts_a dc = -1
    alter vts_b dc = -1
    alter vts_c dc = -1
    tran 2p 1.1n
    let hv = ($vnom_text + $dv) / 2
    let dr_d = 0
    meas tran dr_d trig v(d_p2) val=$&hv rise=1 targ v(d_p3) val=$&hv rise=1
    let df_d = 0
    meas tran df_d trig v(d_p2) val=$&hv fall=1 targ v(d_p3) val=$&hv fall=1
    let dr_a = 0
    meas tran dr_a trig v(a_p2) val=$&hv rise=1 targ v(a_p3) val=$&hv rise=1
    let df_a = 0
    meas tran df_a trig v(a_p2) val=$&hv fall=1 targ v(a_p3) val=$&hv fall=1
    let dr_b = 0
    meas tran dr_b trig v(b_p2) val=$&hv rise=1 targ v(b_p3) val=$&hv rise=1
    let df_b = 0
    meas tran df_b trig v(b_p2) val=$&hv fall=1 targ v(b_p3) val=$&hv fall=1
    let dr_c = 0
    meas tran dr_c trig v(c_p2) val=$&hv rise=1 targ v(c_p3) val=$&hv rise=1
    let df_c = 0
    meas tran df_c trig v(c_p2) val=$&hv fall=1 targ v(c_p3) val=$&hv fall=1
    echo "cand_row $vc static $dv $&dr_d $&df_d $&dr_a $&df_a $&dr_b $&df_b $&dr_c $&df_c"
    destroy all
    alter vts_d dc = $tsr_d
    alter vts_a dc = $tsr_a
    alter vts_b dc = $tsr_b
    alter vts_c dc = $tsr_c
    tran 2p 1.1n
    let hv = ($vnom_text + $dv) / 2
    let dr_d = 0
    meas tran dr_d trig v(d_p2) val=$&hv rise=1 targ v(d_p3) val=$&hv rise=1
    set sr_d = $&dr_d
    let dr_a = 0
    meas tran dr_a trig v(a_p2) val=$&hv rise=1 targ v(a_p3) val=$&hv rise=1
    set sr_a = $&dr_a
    let dr_b = 0
    meas tran dr_b trig v(b_p2) val=$&hv rise=1 targ v(b_p3) val=$&hv rise=1
    set sr_b = $&dr_b
    let dr_c = 0
    meas tran dr_c trig v(c_p2) val=$&hv rise=1 targ v(c_p3) val=$&hv rise=1
    set sr_c = $&dr_c
    destroy all
    alter vts_d dc = $tsf_d
    alter vts_a dc = $tsf_a
    alter vts_b dc = $tsf_b
    alter vts_c dc = $tsf_c
    tran 2p 1.1n
    let hv = ($vnom_text + $dv) / 2
    let df_d = 0
    meas tran df_d trig v(d_p2) val=$&hv fall=1 targ v(d_p3) val=$&hv fall=1
    let df_a = 0
    meas tran df_a trig v(a_p2) val=$&hv fall=1 targ v(a_p3) val=$&hv fall=1
    let df_b = 0
    meas tran df_b trig v(b_p2) val=$&hv fall=1 targ v(b_p3) val=$&hv fall=1
    let df_c = 0
    meas tran df_c trig v(c_p2) val=$&hv fall=1 targ v(c_p3) val=$&hv fall=1
    echo "cand_row $vc step $dv $sr_d $&df_d $sr_a $&df_a $sr_b $&df_b $sr_c $&df_c"
    destroy all
  end
end
.endc
.end
