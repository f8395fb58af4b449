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

The first cut does not meet the specification yet. The figures below come
from the schematic with estimated wire loads (no block is drawn yet), from the
runs named in the last column. Rows marked "in CI" come from `make test` in a clean
clone of this landing's netlists; the chip run at ff_cold and the fault run
had not finished when this table was written. Every limit that is missed or not yet shown at
every corner stands in `signoff/pending`.

| figure | limit | value | corner | run |
|---|---|---|---|---|
| lobes, worst of four pulses (function_typical) | exactly 8 | 5 | tt | chip bench, `signoff run` in CI |
| lobes, pulse path alone | exactly 8 | 8 (all four pulses) | tt | pulse-path bench, `scripts/run_deck.sh` |
| lock time (lock_cycles) | at most 150 cycles | 87.7 cycles (999 at ss_hot and ss_cold) | tt | chip bench, `signoff run` in CI |
| line delay once settled (lock_fundamental) | 0.95 to 1.05 periods | 1.000 (1.043 at ss_hot, 1.062 at ss_cold) | tt | chip bench, `signoff run` in CI |
| overshoot (loop_stability) | at most 12 ps | 68.6 ps | tt | chip bench, `signoff run` in CI |
| -10 dB bandwidth | at least 1.0 GHz | 2.69 GHz | tt | chip bench, `signoff run` in CI |
| -10 dB centre, lowest and highest | 3.6 to 4.6 GHz | 3.82 and 4.02 GHz | tt | chip bench, `signoff run` in CI |
| 120 ps lobe, high range | at least 0.9 V | 1.13 V | tt | chip bench, `signoff run` in CI |
| range ratio | 0.40 to 0.60 | 0.61 to 0.64 | tt | chip bench, `signoff run` in CI |
| net area | at most 5 % | 78 % | tt | chip bench, `signoff run` in CI |
| power at 104.2 MHz, high range | at most 9 mW | 7.69 mW (7.29 mW of transistors and a 0.4 mW estimate for the controller) | tt | chip bench, `signoff run` in CI |
| disabled current | at most 20 uA | 0.06 uA | tt | idle bench, `signoff run` in CI |
| tap intervals, nominal | 48 to 72 ps | 57.1 to 61.4 ps | tt | taps bench, `signoff run` in CI |
| tap intervals, six mismatch samples | 48 to 72 ps | 54.1 to 64.6 ps | tt | taps bench, `signoff run` in CI |
| tap intervals, nominal and six samples | 48 to 72 ps | 58.9 to 68.7 ps | ss_hot | taps bench, `signoff run` in CI |
| tap intervals, nominal and six samples | 48 to 72 ps | 51.5 to 61.8 ps | ff_cold | taps bench, `signoff run` in CI |
| tap intervals, nominal and six samples | 48 to 72 ps | 69.4 to 83.1 ps (loop at its rail) | ss_cold | taps bench, `signoff run` in CI |
| vctrl at lock | 0.35 to 0.80 V (plan) | 0.51 V | tt | taps bench, `signoff run` in CI |
| open-loop vdd sensitivity of ck15 | at most 0.2 ps/mV (plan) | 0.79 ps/mV | tt | taps bench, `signoff run` in CI |
| ripple shift of ck15 | at most 15 ps | 48.5, 56.5 and 71.9 ps | tt, ss_hot, ss_cold | ripple bench, `signoff run` in CI |
| buffer phase margin | at least 60 degrees | 78.9 to 84.8 degrees | all four | cp_loop bench, `signoff run` in CI |
| loaded stage at full control | at most 50 ps (plan) | 52.6 ps | ss_hot | `make sizing` |
| output after a cancelled trigger | at most 0.05 V | 58 nV | tt | fire_disable bench, `signoff sim` |

![Pulses and spectra of the chip bench at tt, schematic](doc/pulse_tt.png)

The plot shows an earlier chip run at tt (before the window was clocked from
ck13 and the pump was trimmed), in which, as in the CI run, only five lobes of
each pulse leave the bridge.

## Set-up

```
make pulse    # chip bench at tt, then doc/pulse_tt.png with the pulse and its spectrum
make test     # what CI runs: unit tests, the controller build, then signoff run
```

`make sizing` writes the gm/ID and stage-delay tables at the four corners to
`sizing/tables.txt` (committed with its generator), and `make harmonic` runs the start near twice the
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
