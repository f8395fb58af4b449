Crossing corners
================

Apart from tt, the sign-off corners pair slow transistors with a low supply
and worst-case passives (ss_hot, ss_cold), and fast transistors with a high
supply, cold and best-case passives (ff_cold). The crossing runs take the shortest testbench of each
block to points outside those pairings, where a block can fail although every
sign-off corner passes. They are run outside CI with ``make crossings``, which
calls ``scripts/crossings.py``, and every figure below comes from the
schematic with estimated wire loads.

Cases
-----

The ss transistors at 1.08 V and 0 C with worst-case passives are the
sign-off corner ss_cold, so that crossing is run with best-case passives.
ss_cold itself is run with ``line_range`` only, because the least-control
budget of the line is stated there.

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_bcs
     - ss
     - 1.08
     - 0
     - res_bcs, cap_bcs
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - res_bcs, cap_bcs
   * - ff_hot
     - ff
     - 1.08
     - 85
     - typical
   * - ff_cold_wcs
     - ff
     - 1.32
     - 0
     - res_wcs, cap_wcs
   * - sf
     - sf
     - 1.2
     - 27
     - typical
   * - fs
     - fs
     - 1.2
     - 27
     - typical
   * - ss_cold (sign-off corner)
     - ss
     - 1.08
     - 0
     - res_wcs, cap_wcs

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Cases
   * - delay line and delay control, range
     - ``line_range``
     - all seven
   * - delay line at its lock voltage
     - ``line_open``
     - ss_cold_bcs, ff_hot, sf, fs
   * - phase detector and charge pump
     - ``pfd_cp``
     - the six crossings
   * - charge pump buffer, loop AC
     - ``cp_loop``
     - the six crossings
   * - fire window
     - ``fire_disable``
     - the six crossings
   * - edge combiner, predrivers and H-bridge behind the real line
     - ``fire_line``
     - ss_cold_bcs, ff_hot, sf, fs
   * - whole macro, disabled
     - ``idle``
     - the six crossings
   * - controller in d_cosim with its drivers and the clock divider
     - ``ctl_cosim``
     - ss_cold_bcs, ff_hot

``benches/line_range.sp`` holds the line of ``line_open`` with the same tap
loads and prints the line delay per stage, rising edge to rising edge from p0
to p16, with vctrl at 0 (least control) and at vdd (full control).

``fire_line`` holds the loop open at a fixed vctrl. At each case that vctrl is
set to the lock voltage that ``line_open`` found at the same case, so the
testbench runs after ``line_open`` and is not run where ``line_open`` gave no
figure. Its four pulses (cycles 4, 6, 8 and 10) are measured with
``measure.pulse``, each in a window from 0.2 ns after its cycle starts to two
periods later.

``line_open`` and ``fire_line`` are not run at the two passive crossings,
because the pulse path contains no kit resistor or capacitor and the rppd leg
of the delay control is covered by ``line_range``. ``ctl_cosim`` is run at the
slowest and fastest crossing only, since its logic runs in d_cosim and only
its drivers and the clock divider are transistors. These cuts keep the run
near 80 CPU minutes.

Figures are judged against a row of ``signoff/weaveedge.limits.toml`` or
``signoff/weaveedge.toml`` where one exists. The ``fire_line`` pulse figures
are judged against the chip rows, and the ``line_open`` tap intervals against
the nominal taps rows. Rows that hold at tt only (the disabled current and
the controller rows) are shown for reference. The ``line_range`` figures are
judged against the range budget of the design review (R13 and R18) by
transistor corner: at most 102 ps a stage at least control and at most 50 ps
at full control for ss, and at least 72 ps at least control for ff.

Running
-------

``make crossings`` builds the controller and runs every testbench at its
cases, with at most two ngspice processes at once. Each run folder under
``runs/crossings/BENCH/CASE`` holds the deck, the log and any waveform file.
Decks are built as ``scripts/run_deck.sh`` builds them, with the model lines
of ``case_header`` in ``scripts/corner_header.py``. Every deck is built
before the first run starts. By default ``design/`` is read from the last
commit, so that files being edited never enter a run, and ``--worktree``
takes it as edited. ``--bench`` and ``--case`` select part of the run, and
``--reuse`` keeps the rows of ``runs/crossings/results.csv`` for the runs
that are not repeated.

A nonzero exit status or a convergence abort in the log counts as a crash.
A figure that is not printed, is empty or is not a finite number counts as
missing. Both are recorded in ``results.csv`` and ``results.rst`` and make
the command fail.

Recorded run
------------

The tables below were printed by ``scripts/crossings.py`` (41 runs, 82.5 CPU
minutes). ``pfd_cp``, ``cp_loop``, ``fire_disable``, ``idle`` and
``fire_line`` ran on ``design/`` exactly as in commit 35f3242. ``line_open``,
``line_range`` and ``ctl_cosim`` ran on the working tree of that commit, which
held uncommitted changes to ``design/charge_pump.spice`` and
``design/edge_combiner.spice``. Those three testbenches instantiate neither
block, so their figures hold for 35f3242 as well. A first pass of the other
five testbenches on the working tree, which these tables replace, took
another 38 CPU minutes.

Line delay at least control
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Twice the period needs 120 ps a stage. The longest line at least control is
76.5 ps a stage (1.28 periods) at ss_cold and at ss_cold_bcs, so a line at
twice the period is out of reach at every case (R18). That delay is within
the 102 ps budget and inside the 0.89 to 1.78 periods that the harmonic
sampler reads correctly.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot
     - ff_cold_wcs
     - sf
     - fs
     - ss_cold
   * - least_stage_ps
     - <= 102 (budget R18)
     - 76.5
     - 72.7
     - 59.5 (miss)
     - 65.9 (miss)
     - 65.5
     - 66.6
     - 76.5
   * - least_periods
     - 
     - 1.28
     - 1.21
     - 0.992
     - 1.1
     - 1.09
     - 1.11
     - 1.28
   * - full_stage_ps
     - <= 50 (budget R13)
     - 56.3 (miss)
     - 54.8 (miss)
     - 38.2
     - 31
     - 38.1
     - 39.7
     - 57.4 (miss)

Note that ``least_stage_ps`` is judged against 102 ps at most for ss and
against 72 ps at least for ff.

Delay line at its lock voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ff_hot
     - sf
     - fs
   * - vctrl_lock_v
     - 
     - 0.851
     - 0.303
     - 0.504
     - 0.471
   * - line_delay_ps
     - 
     - 960
     - 921
     - 960
     - 960
   * - spacing_min_ps
     - >= 48 (tap_spacing_min)
     - 58.2
     - 53
     - 54.6
     - 59.2
   * - spacing_max_ps
     - <= 72 (tap_spacing_max)
     - 63.1
     - 60.1
     - 62.1
     - 60.5
   * - ck15_vdd_sensitivity_ps_per_mv
     - 
     - -2.03
     - -0.233
     - -0.158
     - -0.306
   * - power_mw
     - 
     - 7.33
     - 8.02
     - 9.51
     - 9.51

Phase detector and charge pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot
     - ff_cold_wcs
     - sf
     - fs
   * - vctrl_preset_v
     - 
     - 1.08
     - 1.08
     - 1.08
     - 1.32
     - 1.2
     - 1.2
   * - arm_after_ck8_ps
     - 
     - 119
     - 119
     - 74.5
     - 48.4
     - 73.3
     - 71.1
   * - arm_spurious_ps
     - 
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dn_width_ps
     - 
     - 264
     - 304
     - 333
     - 300
     - 336
     - 344
   * - up_width_ps
     - 
     - 298
     - 302
     - 243
     - 189
     - 233
     - 240
   * - reset_width_up_ps
     - 
     - 214
     - 216
     - 139
     - 86.4
     - 128
     - 136
   * - reset_width_dn_ps
     - 
     - 216
     - 215
     - 139
     - 102
     - 141
     - 149
   * - loop_gain_dn
     - 
     - 0.137
     - 0.121
     - 0.0837
     - 0.0914
     - 0.077
     - 0.0825
   * - loop_gain_up
     - 
     - 0.0828
     - 0.0856
     - 0.0611
     - 0.0954
     - 0.0907
     - 0.0749
   * - vctrl_drift_aligned_mv
     - 
     - -2.33
     - -2.65
     - -2.17
     - -0.553
     - -0.16
     - -2.61

Charge pump buffer
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot
     - ff_cold_wcs
     - sf
     - fs
   * - phase_margin_deg
     - >= 60 (cp_buffer_stability)
     - 82.3
     - 83.3
     - 82.5
     - 80.6
     - 80.4
     - 80.5
   * - unity_gain_mhz
     - 
     - 339
     - 311
     - 334
     - 399
     - 383
     - 385
   * - buffer_dc_gain_db
     - 
     - 23.5
     - 21.4
     - 20.5
     - 21.9
     - 23
     - 22.5
   * - buffer_offset_mv
     - 
     - -25.8
     - -26.7
     - -19.4
     - -3.95
     - -9.17
     - -16.8

Fire window
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot
     - ff_cold_wcs
     - sf
     - fs
   * - cancel_vpp_v
     - <= 0.05 (no_pulse_after_disable)
     - 3e-08
     - 3.2e-08
     - 7.3e-08
     - 7.9e-08
     - 5.8e-08
     - 6.2e-08
   * - cancel_pullup_min_v
     - 
     - -0.0296
     - -0.0227
     - 1.02
     - 1.32
     - 1.16
     - 1.01
   * - control_vpp_v
     - >= 0.9 (pulse_after_reenable)
     - 0.59 (miss)
     - 0.565 (miss)
     - 1.28
     - 1.84
     - 1.49
     - 1.38
   * - pullup_hold_ps
     - 
     - no figure
     - no figure
     - 378
     - 302
     - 367
     - 366

Disabled current
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot
     - ff_cold_wcs
     - sf
     - fs
   * - current_ua
     - <= 20 (disabled_current, tt only)
     - -0.119
     - 0.0223
     - 3.84
     - 0.237
     - 0.126
     - 0.345

Controller
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ff_hot
   * - clk_ctl_period_ps
     - 
     - 1.92e+03
     - 1.92e+03
   * - arm_after_release_cycles
     - 4 (controller_arm, tt only)
     - 4
     - 4
   * - arm_min_acquire_v
     - >= 1 (controller_acquire, tt only)
     - 1.07
     - 1.08
   * - lock_after_window_cycles
     - 8 (controller_lock, tt only)
     - 8
     - 8
   * - unlock_after_misses
     - 
     - 2
     - 2
   * - relock_after_window_cycles
     - 
     - 8
     - 8
   * - restart_after_harmonic_cycles
     - 2 (controller_harmonic_restart, tt only)
     - 2
     - 2
   * - lock_after_rearm_cycles
     - 
     - 9
     - 9

Pulse path behind the line
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_bcs
     - ff_hot
     - sf
     - fs
   * - line_delay_ps
     - 
     - 0
     - 953
     - 999
     - 996
   * - lobes_hi_pos
     - 
     - crash
     - 6
     - 8
     - 6
   * - lobes_hi_neg
     - 
     - crash
     - 6
     - 8
     - 8
   * - lobes_lo_pos
     - 
     - crash
     - 6
     - 8
     - 6
   * - lobes_lo_neg
     - 
     - crash
     - 6
     - 8
     - 8
   * - lobes
     - 8 (function_corners)
     - crash
     - 6 (miss)
     - 8
     - 6 (miss)
   * - vpp_high_v
     - >= 0.9 (amplitude_high)
     - crash
     - 0.303 (miss)
     - 1.4
     - 0.926
   * - range_ratio_min
     - >= 0.4 (range_ratio_low)
     - crash
     - 0.801
     - 0.591
     - 0.569
   * - range_ratio_max
     - <= 0.6 (range_ratio_high)
     - crash
     - 0.987 (miss)
     - 0.598
     - 0.597
   * - net_area_pct
     - <= 5 (net_area)
     - crash
     - 151 (miss)
     - 64.9 (miss)
     - 43.1 (miss)
   * - bw_ghz
     - >= 1 (pulse_bandwidth)
     - crash
     - 1.43
     - 1.59
     - 1.64
   * - fc_min_ghz
     - >= 3.6 (pulse_centre_low)
     - crash
     - 2.08 (miss)
     - 4.12
     - 4.07
   * - fc_max_ghz
     - <= 4.6 (pulse_centre_high)
     - crash
     - 4.6 (miss)
     - 4.16
     - 4.1

Failures and misses
-------------------

**fire_line at ss_cold_bcs, no operating point.** Dynamic and true gmin
stepping and source stepping all fail, with singular-matrix warnings at an
internal node of the lock detector device ``xlock.xo_ne``, and the transient
stops at its initial point. The same deck reaches an operating point through
source stepping at ss_cold and at ss 1.08 V 0 C with typical passives. With
``.options rshunt=1e12`` added (a diagnostic run, not part of the record) the
operating point at ss_cold_bcs converges through dynamic gmin stepping, and
the pulse path fails as the chip does at ss_hot and ss_cold. The combiner
nodes show the eight terms about 200 ps later than at sf, followed by two
more dips (nb1 and pb1) in the next cycle, and gate_b1 opens 227 ps into the
firing cycle. dp never rises and dn gives a single 95 ps pulse, so the
first pulse has one lobe and the pol 0 pulses have none.

**fire_line at ff_hot, six lobes.** The line at least control is 0.99
periods in ``line_range``, so ``line_open`` stops at the end of its
bracket (vctrl 0.303 V, 921 ps) instead of a lock, and ``fire_line`` runs
with a 953 ps line. The combiner nodes show all eight terms in order
(nb1, pb1, nb2, pb2, twice), each 80 to 115 ps below half supply and down to
0.14 to 0.27 V, much as at sf, where all four pulses have eight lobes. The
predriver outputs lose the pulses of the second and third terms (the first
pb1 and nb2 dips) and shrink those of the sixth and seventh to 45 and 55 ps,
so every pulse has six lobes, a 0.30 V inner-lobe amplitude and a lowest
centre of 2.1 GHz.

**fire_line at fs, six lobes with pol 1.** The combiner nodes again show all
eight terms. On the P side the last two dips (pb1, then pb2 about 95 ps after
pb1 recovers) come out of the predriver as one dp pulse of 319 ps, which
covers the dn pulse of the seventh term. The last three lobes merge into one
negative lobe of about 340 ps. With pol 0 the eight lobes remain, but the
seventh reaches only half the height of the others.

**fire_disable at ss_cold_bcs and ss_hot_bcs.** As at the sign-off corners
ss_hot and ss_cold, the control trigger gives 0.57 to 0.59 V peak-to-peak
with almost no negative excursion. gate_b1 and gate_b14 fall at 8.04 and
8.82 ns and pu_b at 8.13 ns, and none of them rises again before the end of
the run at 9.7 ns, so ``pullup_hold_ps`` has no figure. At ff_hot gate_b1
rises again at 8.98 ns and pu_b at 9.68 ns.

**Line range.** At full control the ss line takes 54.8 to 57.4 ps a stage
against the 50 ps budget. At least control the ff line takes 59.5 ps a stage
at ff_hot and 65.9 ps at ff_cold_wcs against 72 ps. At ff_hot this is under
one period, so the loop cannot reach the fundamental there with the tap
loads of ``line_open``.

**Supply sensitivity at ss_cold_bcs.** The open-loop sensitivity of the
ck15 edge at the lock voltage is -2.03 ps/mV there (vctrl 0.85 V), against
-0.16 to -0.31 ps/mV at the other three cases and the 0.3 ps/mV budget of the
design review (R14).

**Net area.** Every pulse that ``fire_line`` measures misses the 5 % row
(43 to 151 %), as the chip does at tt and ff_cold (R17).
