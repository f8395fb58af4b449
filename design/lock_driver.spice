.subckt lock_driver lock_in lock vdd vss
xi1_p lock_m lock_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ logic input, minimum inverter
xi1_n lock_m lock_in vss vss sg13_lv_nmos w=0.3u l=0.13u $ logic input, minimum inverter
xi2_p lock lock_m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ pin driver, taper about 6
xi2_n lock lock_m vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ pin driver, taper about 6
.ends lock_driver
