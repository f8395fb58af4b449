weaveedge datasheet
===================

weaveedge is an impulse-radio UWB pulse-generator macro for IHP SG13G2, built
from sg13_lv devices on a 1.2 V supply. In one reference cycle of at most one
in ten, selected by a trigger, it sends a differential eight-lobe BPSK
wavelet centred near 4.2 GHz into a 100 ohm antenna load. A delay-locked loop
spreads 17 rising edges (ck0 to ck16) 60 ps apart over the 960 ps reference
period, a pseudo-NMOS edge combiner forms the two pulse trains

* P = ck2·ck4' + ck6·ck8' + ck10·ck12' + ck14·ck15'
* N = ck1·ck2' + ck4·ck6' + ck8·ck10' + ck12·ck14'

with lobes of 60, 120, 120, 120, 120, 120, 120 and 60 ps, and an H-bridge of
tri-state inverters drives their difference with the commanded polarity in
one of two amplitude ranges. A SystemVerilog controller, clocked at half the
reference rate, starts the loop from minimum delay and reports lock.

Ports
-----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, 0 to 85 C
   * - ref
     - input
     - 960 ps reference clock, full swing (the benches drive it through 50 ohm with 40 ps edges)
   * - ibias
     - input
     - 20 uA sunk into the macro by a diode-connected NMOS, from a source that never drives the pin above vdd (the pin is open while en is low)
   * - en
     - input
     - high enables the macro; low stops every current path and clears the controller
   * - rst_n
     - input
     - low restarts the loop from minimum delay
   * - trig
     - input
     - high for one reference cycle; fires the next cycle
   * - pol
     - input
     - polarity, taken with a trigger; 0 makes the first lobe negative
   * - range_hi
     - input
     - amplitude range, taken with a trigger; 1 selects the high range
   * - outp, outn
     - output
     - differential pulse into 100 ohm with 150 fF from each pin to ground
   * - lock
     - output
     - high once the line has stayed in the lock window for 16 reference cycles

Timing of trig, pol and range_hi
--------------------------------

trig, pol and range_hi are launched by the user's logic on a ref rising edge
and must settle within 200 ps of it. They are sampled at the ck4 clock copy,
which rises 560 ps after the ref edge at tt (chip bench, tt, in the CI run
named in the README). trig must be high for exactly one
reference cycle, and the cycle after it is the firing cycle. pol and
range_hi are loaded only in a cycle where trig is sampled high, so they may
change at any other time, the firing cycle included. Triggers must be at
least two reference cycles apart, and a trigger while a window is open is
ignored. At tt the first lobe leaves the pins 0.71 ns after the ref edge
that starts the firing cycle and the last lobe ends 1.63 to 1.64 ns after it,
for each of the four pulses of the chip bench in that run.

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - mode
     - entered by
     - state
   * - disabled
     - en low
     - line, bias, pump and buffer off; vctrl held at vdd; bridge tri-stated; lock low; controller cleared
   * - start-up
     - en and rst_n high
     - preset holds the line at minimum delay for 4 controller cycles (8 reference cycles), then the PFD is armed at its next ck8 edge and the loop lengthens the line until ck16 meets the next ck0
   * - locked
     - 8 controller cycles in the lock window
     - lock high; it drops after 2 controller cycles out of the window, and the controller restarts from preset after 32 misses or 2 cycles that read twice the period
   * - firing
     - trig high while locked
     - the gate flops let every term conduct for one cycle; pol and range_hi as loaded with the trigger
   * - high range
     - range_hi = 1 with the trigger
     - all 20 units of each bridge bank drive the pins
   * - low range
     - range_hi = 0 with the trigger
     - 7 of 20 units drive the pins, about half the high-range amplitude

A pulse triggered while lock is low leaves the pins with lobes of whatever
width the line has at that moment.

Figures
-------

Every figure below was printed by ``signoff run`` of ``signoff/weaveedge.toml``
and ``signoff/edge_combiner.toml`` in the CI run named in the README, and
``scripts/datasheet.py`` wrote the table from that run's values. A cell gives
the figure at that corner, or the lowest and highest over the nominal run and
the mismatch samples where a row has samples. An empty cell is a corner the
row is not judged at, and "no figure" a run that printed none. The last column
says what the figure comes from: the schematic, the extracted edge combiner
with the other blocks as schematics, the model, the RTL or the routed
controller. Which of these rows are met, and why the others are not, stands in
the README and in ``signoff/pending``.

The -10 dB band runs from the lowest to the highest frequency at which the
pulse's energy density lies within 10 dB of its peak (47 CFR 15.503), and the
centre is their mean.

.. include:: datasheet_figures.rst

The chip bench also runs at tt in 24 mismatch samples (fixed seeds 1 to 24)
outside CI, through ``make pulse-mismatch``. On commit 1288261 every pulse
of both polarities and both ranges keeps eight lobes in every sample, every
term leaves its predriver at least 91.3 ps wide, and the -10 dB centres lie
between 3.70 and 4.28 GHz (extracted edge combiner, other blocks schematic).

The lock output is held over a 200-cycle run at the four corners outside CI,
through ``make lock-hold`` (whole macro with no trigger, extracted edge
combiner, other blocks schematic). On commit 176a3ba it rises 44.1, 31.4, 31.4
and 42.0 cycles after reset release at tt, ss_hot, ss_cold and ff_cold and
stays high to the end, with no restart from preset.

Main curves
-----------

.. figure:: datasheet_pulse.png

   The four pulses of the chip bench at each corner (extracted edge combiner,
   other blocks schematic) and the average power density of the high-range
   pulse at 104.2 MHz with random polarity into 100 ohm and a 0 dBi antenna,
   against the FCC indoor UWB mask (47 CFR 15.517(c)), with the model's
   density at the same corner. At ss_hot and ss_cold no pulse leaves the
   bridge, and the model has no parameters there.

.. figure:: datasheet_taps.png

   The 16 tap intervals of the taps bench (schematic) at each corner, the
   nominal run in black and the six mismatch samples in colour, against the
   48 to 72 ps band. A run whose line is not locked by the measured cycle
   prints no spacing and is left out, and the count below the curves says
   how many runs remain.

.. figure:: edge_combiner_layout.png

   The drawn edge combiner (``layout/edge_combiner.py``).

Spectrum model
--------------

``model/`` predicts the pulse's spectrum from block runs that the model bench
makes at each corner: the open line trimmed to one period for the 16 tap
intervals, the pulse path behind that line for each edge's delay from its tap
and its transition and for each lobe's height in both ranges, and ``.noise``
of one delay stage at its switching point for the edge jitter. Each lobe is a
rectangle between its two taps plus the path's delay, with Gaussian edges,
and the jitter rolls the energy density off as exp(-(2 pi f sigma)^2). The
jitter figure is an estimate, because ngspice has no periodic noise
analysis. The same bench fires one pulse of the top level, with the loop
started at the trimmed control voltage and the controller held in its locked
state, and compares the two -10 dB centres (``model_agreement``). It also
prints the share of energy in 3.1 to 5 GHz and the smallest margin to the FCC
indoor mask at 104.2 MHz in each range, for a 0 dBi antenna and random
polarity. In the CI run named in the README both margins are negative at
tt, -21.0 dB in the high range and -15.1 dB in the low range, both at
1.61 GHz, and the chip's own high-range pulse also lies above the
-41.3 dBm/MHz limit near 4.2 GHz (pulse plot above). No limit of the
specification covers the mask, so a product that must meet it needs a lower
pulse rate or amplitude, or less energy near 1.6 GHz.

Controller
----------

The controller is ``rtl/dll_controller.sv``. ``rtl/tb/dll_controller_tb.sv``
checks it against a behavioural line through start-up, lock, drop of lock,
restarts after misses and on a harmonic reading, and ``en`` and ``rst_n`` low
at any time, and ``rtl/tb/dll_controller_reset.sv`` fails on any unknown
output after reset. ``scripts/flow.py`` takes it through the kit's stock
OpenROAD flow at a 1920 ps clock with a 5 % derate and reports the routed
violations, the slack at the slow and fast library corners and the power,
which the chip bench adds to its own.

Area
----

The edge combiner is drawn, and its area comes from the layout. Every other
analog block is estimated from its netlist. The controller's figures come
from the flow in the same CI run: 154 cells with 2478.5 um2 of cell area,
fill cells aside, at 35 % core utilisation.

.. include:: block_areas.rst
