hbridge range ratio with ideal predriver pulses

.param rq=1
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vrange range_q 0 {rq*vdd}

* predriver outputs idle high, then three 120 ps lows 120 ps apart, as P N P lobes
vdp dp 0 pwl(0 {vdd} 1n {vdd} 1.03n 0 1.12n 0 1.15n {vdd} 1.51n {vdd} 1.54n 0 1.63n 0 1.66n {vdd})
vdn dn 0 pwl(0 {vdd} 1.27n {vdd} 1.30n 0 1.39n 0 1.42n {vdd})
xbridge dp dn range_q en outp outn vdd 0 hbridge
rload outp outn 100
cpadp outp 0 150f
cpadn outn 0 150f

.control
set num_threads=1
save outp outn
foreach r 1 0
  alterparam rq = $r
  reset
  tran 1p 2.2n
  let d = v(outp) - v(outn)
  meas tran top max d from=1.0n to=2.2n
  meas tran bottom min d from=1.0n to=2.2n
  let vpp = top - bottom
  echo "vpp_range$r = $&vpp"
  destroy all
end
.endc
.end
