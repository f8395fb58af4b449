* weaveedge idle bench: en low with ref running

.include "$ROOT/design/dll.spice"
.include "$ROOT/design/controller.spice"
.include "$ROOT/design/weaveedge.spice"

vsupply vdd 0 {vdd}
* bias current from its own supply, so vsupply carries the macro alone
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
* the source saturates against its own rail while the macro opens the pin
dclamp ibias vbias bench_clamp
.model bench_clamp d(is=1e-15 n=1)
vref ref_source 0 pulse(0 {vdd} 0.5n 40p 40p 440p 960p)
rref ref_source ref 50
ven en_source 0 0
ren en_source en 50
vrst rst_source 0 {vdd}
rrst rst_source rst_n 50
vtrig trig_source 0 0
rtrig trig_source trig 50
vpol pol_source 0 0
rpol pol_source pol 50
vrange range_source 0 {vdd}
rrange range_source range_hi 50

xdut ref en rst_n trig pol range_hi ibias outp outn lock vdd 0 weaveedge
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
clock lock 0 20f

.control
set num_threads=1
save i(vsupply)
tran 5p 10.1n 0 20p
meas tran supply_avg avg i(vsupply) from=5.3n to=10.1n
let current_ua = -supply_avg * 1e6
echo "current_ua = $&current_ua"
.endc
.end
