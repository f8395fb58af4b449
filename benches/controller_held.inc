* the controller's locked state in place of its cosimulation: preset low and lock high from the start,
* arm raised after the operating point, so the pfd starts disarmed and arms at its next ck8 edge
.subckt controller clk_ctl en rst_n early late harmonic preset arm lock vdd vss
vpreset preset vss 0
varm arm vss pwl(0 0 1.5n 0 1.52n {vdd})
vlock lock vss {vdd}
.ends controller
