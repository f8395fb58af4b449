.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.4u ng=2
xn y a vss vss sg13_lv_nmos w=1.4u l=0.4u
cw y vss 2f
.ends inverter

.subckt bank a y vdd vss units=1
xn y a vss vss sg13_lv_nmos w={units*2u} l=0.4u ng={units}
.ends

.subckt pair a y vdd vss
x1 a m vdd vss inverter
x2 m y vdd vss inverter
xb a y vdd vss bank units=3
xc y vss cap_cmim w=8.8u l=3.8u
.ends pair
