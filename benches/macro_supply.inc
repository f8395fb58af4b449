* supply and bias
vsupply vdd 0 {vdd}
* bias current from its own supply, so vsupply carries the macro alone
vbias_supply vbias 0 {vdd}
ibias vbias ibias 20u
* the source saturates against its own rail while the macro opens the pin
dclamp ibias vbias bench_clamp
.model bench_clamp d(is=1e-15 n=1)

* reference through 50 ohm with 40 ps edges
vref ref_source 0 pulse(0 {vdd} 0.5n 40p 40p 440p 960p)
rref ref_source ref 50
