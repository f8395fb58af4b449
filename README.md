# weaveedge

weaveedge is an impulse-radio UWB pulse-generator macro for IHP SG13G2, built
from sg13_lv devices on a 1.2 V supply. From a 960 ps reference clock it sends
a differential eight-lobe BPSK wavelet centred near 4.2 GHz into a 100 ohm
antenna load, in one reference cycle of ten selected by a trigger. A
delay-locked loop spreads 17 rising edges 60 ps apart over one reference
period, a pseudo-NMOS edge combiner turns them into two pulse trains, and an
H-bridge of tri-state inverters drives their difference with the commanded
polarity in one of two amplitude ranges.

The reference manual of the macro is the datasheet, `doc/datasheet.rst`.

## Block diagram

```
 ref ──► ref_receiver ──► delay_line, stages 0 to 16 ──► tap_buffer x36
 en        (en gates it)       ▲ vcn, vcp                 │ clock copies     │ EC copies, eight of them gated
                               │                          │                  │ by their own tap_gate flop
                               │                          ├──► pfd (ck0 against ck16, armed at ck8)
                         delay_control ◄── vctrl ◄── charge_pump ◄── up, dn
                                                          ├──► lock_detector ──► early, late, harmonic
                                                          ├──► clock_divider ──► clk_ctl (ck0 / 2)
 trig, pol, range_hi ──► fire_window (ck2, ck4, ck10)     │        │
                           │ fire_early, fire_late ──► tap_gate flops   dll_controller (SystemVerilog) ──► preset, arm, lock
                           │ pu_b, pol_q, range_q         ▼
                     edge_combiner (pb1, pb2, nb1, nb2) ◄── EC copies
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
| ibias | input | 20 uA sunk into the macro by a diode-connected NMOS, from a source that never drives the pin above vdd (the pin is open while en is low) |
| en | input | high enables the macro; low stops every current path and clears the controller |
| rst_n | input | low restarts the loop from minimum delay |
| trig | input | high for one cycle after a ref rising edge; fires the next cycle |
| pol | input | polarity, taken with a trigger; 0 makes the first lobe negative |
| range_hi | input | amplitude range, taken with a trigger; 1 selects the high range |
| outp, outn | output | differential pulse into 100 ohm with 150 fF per pin |
| lock | output | high once the line has stayed in the lock window for 16 reference cycles |

## Results

Every figure below was printed by `signoff run` in a clean clone of commit
1288261, the run that `make test` makes in CI (stock ngspice, empty HOME).
Every bench that holds the edge combiner simulates its drawn layout's
extracted netlist (capacitance only), and every other block is a schematic
with estimated wire loads. The model figures come from the model bench, the
controller figures from its RTL and its routed netlist. function_typical,
the eight-lobe pulse of the whole circuit at tt, is met. Every limit that is
missed, or not yet shown at every corner, stands in `signoff/pending` with
its reason. The datasheet gives every row at every corner from the same run.

| figure | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| lobes, worst of four pulses (function_typical, function_corners) | exactly 8 | 8 | 0 (no pulse) | 0 (no pulse) | 8 | chip |
| lock time from reset release (lock_cycles) | at most 150 cycles | 44.1 | 999 (never within 12 ps) | 999 (never within 12 ps) | 42.0 | chip |
| line delay once settled (lock_fundamental) | 0.95 to 1.05 periods | 1.0030 | 1.024 | 1.057 | 0.994 | chip |
| overshoot of the phase error (loop_stability) | at most 12 ps | 7.5 | 26.6 | 0 | 66.8 | chip |
| -10 dB bandwidth, worst pulse | at least 1.0 GHz | 1.58 | no pulse | no pulse | 1.61 | chip |
| -10 dB centre, lowest and highest | 3.6 to 4.6 GHz | 4.17 and 4.20 | no pulse | no pulse | 4.22 and 4.23 | chip |
| 120 ps lobes, high range, lower polarity | at least 0.9 V | 1.42 | no pulse | no pulse | 1.80 | chip |
| range ratio, lowest and highest | 0.40 to 0.60 | 0.484 and 0.491 | no pulse | no pulse | 0.578 and 0.578 | chip |
| net area | at most 5 % | 15.8 | no pulse | no pulse | 25.9 | chip |
| lobes under mismatch, every pulse of 24 samples (own row function_mismatch, outside CI) | exactly 8 | 8 in every sample | | | | `make pulse-mismatch` on commit 1288261 |
| narrowest pulse a predriver makes of a term, 24 mismatch samples (own row term_pass_margin, outside CI) | at least 90 ps | 91.3 to 115.3 | | | | `make pulse-mismatch` on commit 1288261 |
| lock output from its first rise to cycle 200, no restart from preset (own row lock_output_held, outside CI) | held | held, risen at 44.1 cycles | held, 31.4 | held, 31.4 | held, 42.0 | `make lock-hold` on commit 176a3ba |
| smallest setup and hold of the firing and gate flops (plan at least 100 ps) | | 224 and 340 ps | 152 and 376 ps | 150 and 368 ps | 255 and 311 ps | chip |
| power at 104.2 MHz, high range | at most 9 mW | 8.80 (8.793 of transistors and 0.008 mW of the routed controller from the flow) | | | | chip, flow |
| disabled current | at most 20 uA | 0.072 | | | | idle |
| tap intervals, nominal | 48 to 72 ps | 59.4 to 62.0 | 58.5 to 63.5 | not locked by cycle 28 | not locked by cycle 28 | taps |
| tap intervals, six mismatch samples | 48 to 72 ps | 54.5 to 64.6 in the 3 samples locked by cycle 28 | 56.6 to 65.9 in the 4 samples locked by cycle 28 | none locked | none locked | taps |
| vctrl at lock (plan 0.35 to 0.80 V) | | 0.516 V | 0.793 V | | | taps |
| open-loop vdd sensitivity of ck15, 250 ps after a step (plan at most 0.3 ps/mV) | | 0.66 ps/mV | 1.11 ps/mV | | | taps |
| ripple shift of ck15 | at most 15 ps | 97.0 | 86.4 | no figure (line not tracking) | 46.8 | ripple |
| loaded stage at full control (plan at most 50 ps at ss) | | | 53.3 ps | 55.3 ps | | `make sizing` (schematic) |
| loaded stage at least control (plan at least 72 ps at ff_cold, at most 102 ps at ss_cold) | | | | 75.1 ps | 67.9 ps | `make sizing` (schematic) |
| buffer phase margin | at least 60 degrees | 80.4 | 84.8 | 83.8 | 78.9 | cp_loop |
| output after a cancelled trigger | at most 0.05 V | 83 nV | 41 nV | 40 nV | 125 nV | fire_disable |
| pulse after re-enable | at least 0.9 V | 1.45 | 0.0004 | 0.0002 | 1.81 | fire_disable |
| controller: arm after release, lock after window, restart after harmonic misses | 4, 8 and 2 cycles | 4, 8 and 2 | | | | ctl_cosim |
| model -10 dB centre against the top level's pulse (model_agreement) | at most 5 % | 0.45 (4.158 against 4.177 GHz) | no pulse | no pulse | 2.48 (4.171 against 4.278 GHz) | model |
| lobes of the top level's pulse that the model is held to | exactly 8 | 8 | | | | model |
| energy in 3.1 to 5 GHz (stretch) | at least 60 % | 90.0 | no pulse | no pulse | 87.6 | model |
| margin to the FCC indoor mask at 104.2 MHz, high and low range (printed) | | -20.3 and -14.5 dB at 1.61 GHz | | | -23.9 and -18.6 dB at 1.58 and 1.57 GHz | model |
| controller testbench failures and unknowns after reset | 0 and 0 | 0 and 0 | | | | logic (RTL) |
| routed controller: slack at the slow and fast corners, route violations | at least 0, at least 0, 0 | 0.170 ns, 0.087 ns, 0 | | | | flow |
| time pb2 stays under half the supply in the 60 ps end term (end_term_hold) | at least 70 ps | 97.2 | 105.6 | 101.1 | 84.9 | edge_combiner_term, extracted layout |

The -10 dB band runs from the lowest to the highest frequency at which the
pulse's energy density lies within 10 dB of its peak (47 CFR 15.503), and
the centre is their mean. At tt and ff_cold the centres are met with 0.9 to
2.3 dB to spare, because the next lobe of each pulse's density, near
2.7 GHz, lies 10.9 to 12.3 dB under its peak (chip bench of the same run). The
mismatch rows come from `make pulse-mismatch` in 24 samples on commit
1288261. Every pulse keeps eight lobes in every sample, and every term
leaves its predriver at least 91.3 ps wide, with dips of 94 to 162 ps on the
combiner nodes and at least 68 ps between a predriver's pulses. Under
mismatch the net area reaches 13 to 118 % and the centres lie between 3.70
and 4.28 GHz. In samples 7, 14 and 15 the chip bench counts no lock before
the pulses (the tap_spacing row). The CI run took 97.9 CPU minutes (5841 s user
and 29 s system, 35.9 minutes on 8 cores with four simulations at once,
beside other runs) against a budget of 200.

At ss_hot and ss_cold every trigger fires and every gate closes again,
but the predrivers pass none of the combiner's dips, so no pulse leaves the
bridge, and the control pulse of the fire_disable bench stays under 1 mV.
The narrowest dip that a predriver passes at full swing is 110 ps on both
positions at tt and 200 ps at ss_hot (`signoff sim signoff/weaveedge.toml
predriver_dip`, outside CI, commit b999775), and eight equal static inverters pass no pulse under 90 ps at
ss_hot at any fanout (`sizing/pulse_chain.sp`), so a static predriver that
carries the lobe as a pulse cannot serve the slow corners. At the slow
corners the pump's trim, which holds at tt only, leaves a static phase error
over the 12 ps that counts as locked, and some mismatch samples drift for
causes not yet traced. The loop gain per cycle runs from 0.05 at ss to 0.21
at ff_cold against 0.04 to 0.10, which is behind the overshoot at ff_cold,
and none of the supply-sensitivity candidates in `sizing/tables.txt` reaches
0.3 ps/mV at ss. The design notes give the cause and the attempts behind each open
row, `doc/design_review.rst` the state of every review finding, and
`doc/crossings.rst` the runs at the crossing corners.

![Pulses and spectra of the chip bench at tt, extracted edge combiner and schematic blocks](doc/pulse_tt.png)

The plot shows the four pulses of the chip bench at tt, drawn by
`scripts/plot_pulse.py` from the chip run of the CI run above (`make pulse`
makes the same run and plot).

## Set-up

```
make pulse             # chip bench at tt, then doc/pulse_tt.png with the pulse and its spectrum
make layout            # draws the edge combiner into build/layout/edge_combiner.gds
make test              # what CI runs: unit tests, the controller build, then signoff run of both configurations
make crossings         # the shortest bench of each block at the crossing corners, outside CI
make pulse-mismatch    # the chip bench at tt in 24 mismatch samples, outside CI (sweeps/pulse_mismatch.toml)
make lock-hold         # the lock output over 200 cycles at the four corners, outside CI (sweeps/lock_hold.toml)
make controller-power  # the controller through the OpenROAD flow, recording its power in flow/controller/power_mw.txt
make datasheet         # the datasheet's figure table and plots from the signoff run under build/signoff
```

`make sizing` writes the gm/ID and stage-delay tables at the four corners to
`sizing/tables.txt` (committed with its generator), and `make harmonic` runs the start near twice the
period that is described in `doc/harmonic_start.rst`. `make crossings` writes
its tables under `runs/crossings`, and `doc/crossings.rst` records them.
`make datasheet` also writes `doc/block_areas.rst`, and its outputs are
committed with their generators.

## Layout

The edge combiner is drawn by `layout/edge_combiner.py` with mirror-symmetric
P and N halves, and `signoff/edge_combiner.toml` checks it alone (KLayout DRC,
LVS, extraction and the `end_term_hold` row on the extracted netlist).
Every bench of `signoff/weaveedge.toml` simulates its extracted netlist
(capacitance only), and the other blocks stay schematic with estimated wire
loads. `doc/layout.rst` gives the floorplan, the pins, the area (427.16 um2)
and the extracted capacitance of each combiner node.

![The drawn edge combiner](doc/edge_combiner_layout.png)

## Tools

The project needs ngspice 45 with its XSPICE code models and the Icarus
d_cosim interface (ivlng), Icarus Verilog, Python 3 with NumPy, pytest and
Matplotlib and gdstk, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Magic
and netgen (which signoff runs for DRC, extraction and LVS), Yosys, OpenROAD
and OpenSTA with the OpenROAD flow scripts under `$FLOW_HOME` (for the
controller's flow), and `signoff`, the sign-off command that judges the
benches against the specification's limits. Only SIGNOFF PASS on the last
line of `signoff run` is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`, which lists every limit not yet met and
every part of the specification not yet built, with its reason.

## Layout of the project

| folder | contents |
|---|---|
| design | one SPICE subcircuit per block, the DLL level, the controller's cosimulation wrapper, the top level and the cell list of the configurations |
| model | the spectrum model: pulse spectrum from tap intervals, lobe heights, edges and jitter, and the FCC indoor mask |
| flow | the controller's OpenROAD flow configuration, constraints and activity testbench, and its recorded power |
| layout | the gdstk script of the edge combiner and its plot |
| rtl | the DLL controller, and in rtl/tb its self-checking testbench and reset test |
| sizing | decks that generate the gm/ID and delay tables |
| benches | ngspice testbenches and their Python post scripts |
| measure | pulse, lock, edge, power and flop-margin measurements used by the post scripts |
| scripts | the deck runner, the corner headers, the crossings runner, the pulse plot, the logic bench, the flow script and the datasheet generators |
| tests | unit tests of the measurements, with their inputs in tests/cases and planted faults in tests/faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| sweeps | signoff configurations of runs too long for CI, which make targets run |
| doc | design review, design notes, the layout, the crossings, the harmonic start run and plots |
