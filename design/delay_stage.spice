.subckt delay_stage in_p in_n out_p out_n vcn vcp vdd vss

* out_p from in_n
xsp_p top_p vcp vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 $ 8.3 times the inner pmos, 12 times the control diode
xip_p out_p in_n top_p vdd sg13_lv_pmos w=8.7u l=0.13u ng=6 $ 1.45 times the nmos, equal rise and fall at ss_hot
xin_p out_p in_n bot_p vss sg13_lv_nmos w=6u l=0.13u ng=4 $ sets the full-control delay with the node load
xsn_p bot_p vcn vss vss sg13_lv_nmos w=40u l=0.13u ng=16 $ 6.7 times the inner nmos, 12 times the replica diode

* out_n from in_p
xsp_n top_n vcp vdd vdd sg13_lv_pmos w=72u l=0.13u ng=24 $ as on the p side
xip_n out_n in_p top_n vdd sg13_lv_pmos w=8.7u l=0.13u ng=6 $ as on the p side
xin_n out_n in_p bot_n vss sg13_lv_nmos w=6u l=0.13u ng=4 $ as on the p side
xsn_n bot_n vcn vss vss sg13_lv_nmos w=40u l=0.13u ng=16 $ as on the p side

* cross-coupled keepers
* kept at 0.1 of the inner devices, because at 0.15 they add about 6 ps to the ss_hot stage
xkp_p out_p out_n vdd vdd sg13_lv_pmos w=0.87u l=0.13u $ 0.1 of the inner pmos
xkn_p out_p out_n vss vss sg13_lv_nmos w=0.6u l=0.13u $ 0.1 of the inner nmos
xkp_n out_n out_p vdd vdd sg13_lv_pmos w=0.87u l=0.13u $ 0.1 of the inner pmos
xkn_n out_n out_p vss vss sg13_lv_nmos w=0.6u l=0.13u $ 0.1 of the inner nmos
.ends delay_stage
