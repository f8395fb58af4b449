* weaveedge stage noise: one delay stage held at its switching point, for the edge jitter estimate

.param vctl=0.515

vsupply vdd 0 {vdd}
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
xbias ibias vdd nbias vdd 0 bias
vctl vctrl 0 {vctl}
xcontrol vctrl vdd nbias vcn vcp vdd 0 delay_control

* out_p follows in_n while in_p stays low, as when one half of the pair switches ahead of the other
vin in_n 0 dc 0.6 ac 1
vhold in_p 0 0
xstage in_p in_n out_p out_n vcn vcp vdd 0 delay_stage

* the next stage and a tap buffer on each output, as in the line
xnext out_p out_n next_p next_n vcn vcp vdd 0 delay_stage
xtap_p out_p vdd tap_ec_p tap_ck_p vdd 0 tap_buffer
xtap_n out_n vdd tap_ec_n tap_ck_n vdd 0 tap_buffer

.control
set num_threads=1
* klu gives wrong noise results, so this run goes back to the default solver
option sparse
op
let half_op = v(vdd) / 2
set half = $&half_op
dc vin 0.2 1.0 1m
meas dc vtrip when v(out_p)=$half fall=1
alter vin dc = $&vtrip
echo "trip_v = $&vtrip"
noise v(out_p) vin dec 20 1meg 200g
setplot noise2
echo "onoise_total_v = $&onoise_total"
.endc
.end
