# weaveedge

weaveedge is an impulse-radio UWB pulse-generator macro for IHP SG13G2, built
from sg13_lv devices on a 1.2 V supply. From a 960 ps reference clock it sends
a differential eight-lobe BPSK wavelet centred near 4.2 GHz into a 100 ohm
antenna load, in one reference cycle of ten selected by a trigger. A
delay-locked loop spreads 17 rising edges 60 ps apart over one reference
period, a pseudo-NMOS edge combiner turns them into two pulse trains, and an
H-bridge of tri-state inverters drives their difference with the commanded
polarity in one of two amplitude ranges.

## Block diagram

```
 ref ──► ref_receiver ──► delay_line, stages 0 to 16 ──► tap_buffer x36
 en        (en gates it)       ▲ vcn, vcp                 │ clock copies     │ EC copies (gated by gate_b)
                               │                          ├──► pfd (ck0 against ck16, armed at ck8)
                         delay_control ◄── vctrl ◄── charge_pump ◄── up, dn
                                                          ├──► lock_detector ──► early, late, harmonic
                                                          ├──► clock_divider ──► clk_ctl (ck0 / 2)
 trig, pol, range_hi ──► fire_window (ck8, ck14, ck16)    │        │
                           │ gate_b, pu_b, pol_q, range_q │   dll_controller (SystemVerilog) ──► preset, arm, lock
                           ▼                              ▼
                     edge_combiner (P_b, N_b) ◄── EC copies
                           │
                     predriver x2 ──► hbridge ──► outp, outn
 ibias ──► bias ──► charge pump and buffer currents
```

Each block is one hand-written SPICE subcircuit in `design/`, and
`design/weaveedge.spice` joins them. The controller is
`rtl/dll_controller.sv`, which the transistor benches run through ngspice's
d_cosim (Icarus) inside `design/controller.spice`.

## Ports

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ref | input | 960 ps reference clock, full swing |
| ibias | input | 20 uA sunk into the macro |
| en | input | high enables the macro; low stops every current path and clears the controller |
| rst_n | input | low restarts the loop from minimum delay |
| trig | input | high for one cycle after a ref rising edge; fires the next cycle |
| pol | input | polarity, taken with a trigger; 0 makes the first lobe negative |
| range_hi | input | amplitude range, taken with a trigger; 1 selects the high range |
| outp, outn | output | differential pulse into 100 ohm with 150 fF per pin |
| lock | output | high once the line has stayed in the lock window for 16 reference cycles |

## Results

RESULTS_TABLE

## Set-up

```
make pulse    # chip bench at tt, then doc/pulse_tt.png with the pulse and its spectrum
make test     # what CI runs: unit tests, the controller build, then signoff run
```

`make sizing` writes the gm/ID and stage-delay tables at the four corners to
`build/sizing/tables.txt`, and `make harmonic` runs the start near twice the
period that is described in `doc/harmonic_start.rst`.

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus
d_cosim interface (ivlng), Icarus Verilog, Python 3 with NumPy, pytest and
Matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command that judges the benches against the specification's
limits. Only SIGNOFF PASS on the last line of `signoff run` is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`,
which lists every limit not yet met and every part of the specification not
yet built, with its reason.

## Layout of the project

| folder | contents |
|---|---|
| design | one SPICE subcircuit per block, the DLL level, the controller's cosimulation wrapper and the top level |
| rtl | the DLL controller |
| sizing | decks that generate the gm/ID and delay tables |
| benches | ngspice testbenches and their Python post scripts |
| measure | pulse, lock, edge and power measurements used by the post scripts |
| tests | unit tests of the measurements, with their inputs in tests/cases and planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design review, design notes, the harmonic start run and plots |
