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
folder ``runs/harmonic``). HARMONIC_RUN

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - line delay at the switch (``step_delay_periods``)
     - 1.043 periods
   * - vctrl at the switch
     - 0.329 V
   * - restarts from preset
     - 0
   * - lock after the switch
     - 37 reference cycles
   * - line delay at the end (``final_delay_periods``)
     - 1.046 periods
   * - vctrl at the end
     - 0.602 V
   * - harmonic at the end
     - 1

The restart to the fundamental was not exercised. At tt the line spans about
0.66 to 1.15 reference periods over the whole vctrl range, so it cannot reach
twice the period, and the half-rate start only brought it to its long end.
From there the loop locked on the fundamental without a restart. The line
delay figures are twice the ck0 to ck8 delay, so they are approximate. A start
that does reach twice the period needs a longer line than the first cut has
at any corner (the slowest, ss_cold, spans at most about 1.8 periods by the
stage-delay table), so this case stays open in ``signoff/pending`` together
with the controller's logic bench, which can drive the harmonic sampler
directly.
