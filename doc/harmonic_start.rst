Start near twice the period
===========================

The harmonic sampler (ck8 at the line input edge) and the controller's
restart rule exist for a line that has settled at twice the reference
period, where the early and late samplers alone would report a lock. The run
below tries to put the line there and to watch the restart to the
fundamental.

Run
---

``make harmonic`` runs ``benches/harmonic_start.sp`` at tt through
``scripts/run_deck.sh`` into ``runs/harmonic``. The testbench contains the
``dll`` level, the lock detector, the clock divider and the controller in
d_cosim. It first drives ref at half rate (1920 ps) so that the loop pulls the
line towards twice the period, then switches ref to 960 ps at 26.88 ns and
runs to 75 ns. It takes about 20 minutes of CPU time.

Recorded result
---------------

The result below comes from the schematic at tt (``make harmonic``, run
folder ``runs/harmonic``). It was run on the netlist of the landing that carries this document.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - line delay at the switch (``step_delay_periods``)
     - 0.858 periods
   * - vctrl at the switch
     - 0.141 V
   * - restarts from preset
     - 0
   * - lock after the switch
     - none by the end of the run (the bench prints a negative placeholder)
   * - line delay at the end (``final_delay_periods``)
     - 0.990 periods
   * - vctrl at the end
     - 0.503 V
   * - harmonic at the end
     - 1

The restart to the fundamental was not exercised. At tt the line spans less
than 1.1 reference periods over the whole vctrl range, so it cannot reach
twice the period, and the half-rate start only brought it to 0.86 periods.
From there the loop pulled the line to 0.99 periods on the fundamental
without a restart, but the lock output had not risen by the end of the run,
which fits the ringing of the loop described in the design notes. An earlier
run on the first line (before the stage was sped up for ss_hot) reached 1.04
periods at the switch and locked on the fundamental 37 cycles later. The line
delay figures are twice the ck0 to ck8 delay, so they are approximate. A start
that does reach twice the period needs a longer line than the first cut has
at any corner (the slowest, ss_cold, spans at most about 1.2 periods by the
stage-delay table), so this case stays open in ``signoff/pending`` together
with the controller's logic bench, which can drive the harmonic sampler
directly.
