* weaveedge chip bench: start-up from en, lock, then four pulses

.include "$ROOT/design/weaveedge.spice"

* supply and bias
vsupply vdd 0 {vdd}
* bias current from its own supply, so vsupply carries the macro alone
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u

* reference through 50 ohm with 40 ps edges
vref ref_source 0 pulse(0 {vdd} 0.5n 40p 40p 440p 960p)
rref ref_source ref 50

* enable released at 1 ns, rst_n held high
ven en_source 0 pwl(0 0 1n 0 1.04n {vdd})
ren en_source en 50
vrst rst_source 0 {vdd}
rrst rst_source rst_n 50

* user logic, launched 100 ps after the ref edges of cycles 160, 170, 180 and 190
vtrig trig_source 0 pwl(0 0 154.2n 0 154.24n {vdd} 155.16n {vdd} 155.2n 0
+ 163.8n 0 163.84n {vdd} 164.76n {vdd} 164.8n 0
+ 173.4n 0 173.44n {vdd} 174.36n {vdd} 174.4n 0
+ 183.0n 0 183.04n {vdd} 183.96n {vdd} 184.0n 0)
rtrig trig_source trig 50

* pol and range_hi move inside the window cycle of the pulse before
vpol pol_source 0 pwl(0 {vdd} 155.16n {vdd} 155.2n 0 164.76n 0 164.8n {vdd} 174.36n {vdd} 174.4n 0)
rpol pol_source pol 50
vrange range_source 0 pwl(0 {vdd} 164.76n {vdd} 164.8n 0)
rrange range_source range_hi 50

* antenna and pads
xdut ref en rst_n trig pol range_hi ibias outp outn lock vdd 0 weaveedge
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f
clock lock 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(lock) v(xdut.p0) v(xdut.p16) i(vsupply)
tran 2p 186n 0 5p
wrdata chip.txt v(outp) v(outn) v(lock) v(xdut.p0) v(xdut.p16) i(vsupply)
.endc
.end
