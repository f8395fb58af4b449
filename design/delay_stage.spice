.subckt delay_stage in_p in_n out_p out_n vcn vcp vdd vss

* out_p from in_n
xsp_p top_p vcp vdd vdd sg13_lv_pmos w=52u l=0.13u ng=16 ; six times the inner width
xip_p out_p in_n top_p vdd sg13_lv_pmos w=8.7u l=0.13u ng=6
xin_p out_p in_n bot_p vss sg13_lv_nmos w=4u l=0.13u ng=4 ; fixed tap and wire load near a sixth of the node
xsn_p bot_p vcn vss vss sg13_lv_nmos w=24u l=0.13u ng=8

* out_n from in_p
xsp_n top_n vcp vdd vdd sg13_lv_pmos w=52u l=0.13u ng=16
xip_n out_n in_p top_n vdd sg13_lv_pmos w=8.7u l=0.13u ng=6
xin_n out_n in_p bot_n vss sg13_lv_nmos w=4u l=0.13u ng=4
xsn_n bot_n vcn vss vss sg13_lv_nmos w=24u l=0.13u ng=8

* cross-coupled keepers, 0.15 of the inner devices
xkp_p out_p out_n vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xkn_p out_p out_n vss vss sg13_lv_nmos w=0.6u l=0.13u
xkp_n out_n out_p vdd vdd sg13_lv_pmos w=1.3u l=0.13u
xkn_n out_n out_p vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends delay_stage
