Design review findings
======================

The plan of weaveedge was reviewed twice before and during the first circuit
work, and the first circuit once after its first landing. Each finding below gives the failing case, its severity, the fix that
the design carries and the test or run that covers it. Where no test covers a
finding yet, the entry says so, and the open part stands in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The fire-gated tap buffers also clocked the lock detector and the fire
       window, so with no trigger those clocks never toggled: no lock and no
       lobes.
     - Every tap buffer drives a gated EC copy and an ungated clock copy
       (``tap_buffer``), and unused copies carry dummy loads (``dll``).
       The t1 and t2 copies take a wider input nmos, so the lock detector's
       ck1 comes from a standard buffer of its own on p1; p1 and p2 carry
       2.45 and 0.3 um more gate than the other taps.
     - Chip bench at tt: lock rises about 47 cycles after enable with no trigger, so the clock copies run while every EC copy is held (``chip.lock_cycles``, ``chip.lobes``). The taps bench keeps the nominal intervals at 59.4 to 62.0 ps at tt (CI run of commit 1288261). ``lock_output_held`` (``make lock-hold``) holds the lock output over 200 cycles at every corner.
   * - R2
     - high
     - An H-bridge sized for 1.0 V peak-to-peak at tt gives 0.73 to 0.90 V at
       1.08 V with worst-case resistors, under the 0.9 V limit.
     - The bridge is sized for at least 1.0 V at ss_hot and ss_cold in
       schematic.
     - ``amplitude_high`` on the chip bench at every corner. At ss_hot the first cut gives no pulse, so the row stands in ``signoff/pending``.
   * - R3
     - high
     - The pull-ups switched off with the gate window, so at ff_cold the last
       60 ps lobe recovered on the keeper alone and the net area reached about
       160 %.
     - ``pu_b`` comes from a ck16-clocked flop and stays on after the window
       closes.
     - ``net_area`` on the chip bench at every corner, and ``fire_disable`` prints how long the pull-ups stay on after the window. The first cut misses the net-area limit (pending).
   * - R4
     - medium
     - A three-inverter predriver put 13 to 44 fF of gate on P_b and N_b,
       against a 40 fF node budget.
     - Five tapered inverters, the first gate at most 8 fF.
     - Not covered yet. The predriver is now a polarity mux, an inverter, a NAND merge and two inverters per output, with a first gate of about 8 fF, but each combiner node carries 60 to 65 fF against the 40 fF budget, and the check belongs to the extracted edge combiner, which is not drawn yet (pending).
   * - R5
     - high
     - A disable left the loop armed and vctrl floating, so a re-enable could
       drive the line to a rail or to a lock at twice the period.
     - en and rst_n clear the controller asynchronously, preset holds vctrl at
       vdd while disabled, and a harmonic sampler (ck8 at the line input edge)
       flags a lock at twice the period.
     - Chip bench starts from en rising. ``ctl_cosim`` rows show the asynchronous clear between transistor stages. The controller's testbench (``logic_bench``) drives en and rst_n low during preset, acquisition and lock and between clock edges, and checks that preset, arm and lock clear at once, and it shows the restart after two cycles that read twice the period. The run near twice the period (``make harmonic``, see the harmonic start document) cannot reach twice the period on transistors (R18).
   * - R6
     - high
     - A controller on the 960 ps clock misses slow-corner timing, and its
       late arm could pair the wrong PFD edges.
     - The controller runs on ck0 / 2 and the PFD retimes arm at ck8.
     - The PFD retime is exercised by every chip run. ``flow_slack_slow`` and ``flow_slack_fast`` time the routed controller at 1920 ps with a 5 % derate (``scripts/flow.py``), and the chip bench at ss_hot does not lock in the first cut (pending).
   * - R7
     - high
     - pol and range_hi sampled every cycle could flip the bridge inside a
       pulse and give nine lobes.
     - pol_q and range_q load only in a trigger cycle.
     - The chip bench changes pol and range_hi inside each window cycle (``chip.lobes``).
   * - R8
     - medium
     - Icarus under d_cosim without a timescale never runs the controller,
       and the XSPICE default delays are 1 ns.
     - ``timescale 1ns/1ps`` in the controller, explicit d_cosim and bridge
       delays.
     - ``ctl_cosim`` rows ``controller_arm``, ``controller_lock`` and ``controller_harmonic_restart`` at tt, and lock in the chip bench.
   * - R9
     - high
     - With heavy stage loads the loaded stage took 50 to 70 ps at ss_hot
       full control, so the line could not reach one period.
     - Light tap-buffer inputs and keepers, wide starve devices, and the
       loaded stage delay at ss_hot is the first sizing entry.
     - ``make sizing`` prints ``stage_delay_full_ss_hot_ps`` first (``sizing/tables.txt``). The first cut gave 63.5 ps, and with the 1:4 control branch and the tap buffer of this landing it gives 53.3 ps against the 50 ps budget. The taps bench locks at ss_hot.
   * - R10
     - high
     - The ripple budget used the open-loop sensitivity, while the loop
       high-passes a 50 MHz square disturbance by up to 1.95.
     - The replica current rises with vdd and the loop gain is held to 0.06 to
       0.15.
     - ``ripple_shift`` at every corner, and the taps bench prints ``vdd_sensitivity_ps_per_mv``. The first cut misses both, with 0.62 ps/mV at tt (pending).
   * - R11
     - medium
     - With full control at the delay budget, vctrl at lock sat near vdd and
       the pump lost its headroom.
     - delay_control reaches full current near vctrl = 0.75 V.
     - The taps bench prints ``vctrl_lock_v`` (0.52 V at tt), and ``cp_loop`` measures the buffer at 0.6 V (``cp_buffer_stability``). The 1:4 control branch kept the lock point near 0.52 V at tt.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - high
     - The early and harmonic samplers were clocked by the unbuffered line
       input while ck16 and ck8 arrive through a tap buffer, so at ss_hot the
       window could be met with the line still near minimum delay, and lock
       could rise early.
     - The samplers are clocked by ``ckin``, the line input through its own
       tap buffer, and the chip bench reports a lock time of 999 cycles if
       lock is ever high while ck16 is more than 90 ps from ck0.
     - Fixed in ``dll`` (``ckin`` through its own tap buffer) and in the chip bench post script. A window sweep at tt put the late edge of the lock window at about 1.5 taps, and a longer data device in the late sampler moved it in by about 18 ps.
   * - S2
     - high
     - A trigger just before a disable left the gate and the pull-ups on, so
       the next enable sent a pulse at minimum delay with no trigger.
     - fire_window clears its trigger, gate and pull-up flops asynchronously
       while en is low.
     - ``fire_disable`` rows ``no_pulse_after_disable`` and ``pulse_after_reenable``.
   * - S3
     - high
     - The restart rules acted during acquisition, where harmonic reads 0 on
       a short line and 64 cycles of misses can come before the window is
       reached.
     - Before lock first rises, harmonic = 0 is no restart cause and the miss
       timeout is 96 controller cycles (192 reference cycles) from arming.
     - Row ``controller_acquire`` on ``ctl_cosim``: arm stays high while harmonic reads 0 before the first lock. The 96-cycle timeout has no kept test yet; it belongs to the controller testbench (pending).
   * - S4
     - medium
     - The controller runs in d_cosim and draws no supply current, so the
       power figure left out its budget of 0.4 mW.
     - ``chip.power_mw`` adds the controller's 0.4 mW budget, stated as an
       estimate until the flow reports the routed controller's power.
     - ``chip.power_mw`` prints the controller estimate as a note.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R12
     - high
     - One gate window, clocked from a single tap through about 240 ps of copy and latch, must open and close in the 120 ps between ck15 and the next ck1 as every gated copy sees it, so the first lobes were cut (5 of 8 at tt).
     - Every gated EC copy has its own TSPC gate flop, clocked by the n-rail clock copy of its stage. fire_early (trig at ck4) feeds ck1 to ck8, fire_late (retimed at ck10) feeds ck10 to ck14.
     - ``chip.lobes`` at tt is 8 for all four pulses (``function_typical``). The chip bench prints the smallest setup and hold over every firing flop and gate flop (``firing_setup_min_ps``, ``firing_hold_min_ps``, no row): at least 147 ps of setup and 309 ps of hold at every corner in CI. The slow corners still lose their lobes in the predriver (R21, pending).
   * - R13
     - high
     - The line has almost no range at either end of its control, 52.6 ps at full control at ss_hot and 62.6 ps at least control at ff_cold.
     - Not built. A control without the fixed leg (a 100 uA floor leg, a wider vctrl leg and a narrower replica diode) meets the range in the sizing tables, 44.6 and 45.5 ps at full control at ss_hot and ss_cold and 84.5 and 90.1 ps at least control at ff_cold and ss_cold, but it raises the delay slope two to five times, to loop gains of 0.26 to 1.02 with the present pump, and its supply sensitivity is no better, so it is not in design/ (design notes, range met by candidate b).
     - The sizing tables (full control 53.3 and 55.3 ps at ss_hot and ss_cold, least control 67.9 ps at ff_cold and 75.1 ps at ss_cold, first entries) and the crossing runs (``line_range``: full control 54.8 to 57.4 ps at ss, least control 59.5 to 65.9 ps at ff, ``doc/crossings.rst``) show the range budget missed at both ends (pending).
   * - R14
     - high
     - The open-loop supply sensitivity of ck15 is 0.79 ps/mV at tt, so the ripple shift is 48.5 ps against 15 ps.
     - Not met. The sizing tables compare the committed stage, longer starve devices, a feed-forward leg from vdd into vcp and an ideal 0.98 V line regulator. 200 ps after a supply step the stage at 60 ps moves by 34 to 41 fs/mV at tt and 70 to 99 fs/mV at the ss corners for every candidate, against 19 fs/mV (0.3 ps/mV on ck15), so none is adopted. With the starve gates held by ideal sources the stage still moves by 85 to 95 fs/mV at ss, because at the slow corners the lock point lies only 1.2 to 1.6 times above the delay with the starve devices fully on, and the inner inverters, whose gates swing to vdd, set most of the delay. A regulator has no headroom at 1.08 V (design notes, supply sensitivity candidates).
     - ``ripple_shift`` and the taps bench's sensitivity print (0.66 ps/mV at tt), both unmet (pending). ``line_open`` at four corners gives -0.23, -1.73, -2.04 and -0.07 ps/mV settled at tt, ss_hot, ss_cold and ff_cold.
   * - R15
     - high
     - The pump's up current is trimmed for tt only, so at ss_hot the static error is about 12 ps and lock never counts.
     - Not met. A current servo on the sink, four PFD switch drives, a replica pump switched by the overlap of up and dn (four versions) and a rail-switched pump were tried and removed (design notes), and the trim was re-centred for the 1:4 control branch at tt. With the trim the static error runs from -0.9 to 32 ps at tt and from 4.9 to 50 ps at ss_hot over vctrl 0.45 to 0.85 V, because the charge of an aligned pulse follows vctrl through the switch thresholds, and the PFD holds dn about 13 ps longer than up at aligned inputs, which a replica on the overlap pulse cannot see.
     - The pump bench sweeps the aligned drift from 0.45 to 0.85 V at every corner (outside CI). ``lock_cycles`` and the taps bench's ``static_error_ps`` at the slow corners are unmet (pending).
   * - R16
     - medium
     - The taps and ripple benches started armed at vctrl 0.6 V, so at ss_cold the PFD paired the wrong edges.
     - Both benches hold preset to cycle 8 and arm as the controller does. The taps bench measures only once the line counts as locked, and the ripple bench only while the line tracks within a tap.
     - Taps and ripple benches at every corner.
   * - R17
     - high
     - The P and N paths differ node for node, and the net area is 33 to 78 % against 5 %.
     - The combiner is drawn with mirror-symmetric P and N halves (``doc/layout.rst``). Both predriver positions are the same pass gate and inverter, so every node sees one delay and 37.5 fF of predriver. The pull-ups still differ on nb1. Every node carries 81 to 94 fF on the extracted layout, against 40 fF.
     - ``net_area`` (pending), ``edge_combiner_caps`` on the extracted layout, ``function_mismatch`` (``make pulse-mismatch``: eight lobes in every pulse of 24 mismatch samples at tt).
   * - R18
     - medium
     - The line never reaches twice the period, so the harmonic restart cannot be run on transistors.
     - The restart belongs to the controller's logic bench. The crossing runs record the line at least control: 76.5 ps a stage (1.28 periods) at the slowest case, so twice the period is out of reach.
     - ``line_range`` in ``doc/crossings.rst``, and the logic bench (``logic_bench``), whose behavioural line reads twice the period on demand and checks the restart after two such cycles once locked and none before the first lock.
   * - R19
     - high
     - Preset holds vctrl at vdd, far above the delay curve's knee, so acquisition alone took about 100 cycles.
     - The pump adds one icp while one PFD pulse outlasts the other by more than about 235 ps, and the control branch runs at 1:4 to shorten the bias lag.
     - ``lock_cycles`` is 44.1 at tt and 42.0 at ff_cold (chip bench), and the taps bench locks at cycle 27.2 at tt. ff_cold overshoots by 67 ps and the slow corners do not lock (pending). The control current keeps rising up to vctrl = vdd at every corner (``control_knee90_v`` 0.92 to 1.18 V in the sizing tables), so there is no knee for a preset to track, and the loop gain from ``line_open`` and the pump step is 0.162, 0.052, 0.053 and 0.213 at tt, ss_hot, ss_cold and ff_cold against 0.04 to 0.10, which no single pump current or loop capacitor brings inside the window.
   * - R20
     - medium
     - fire_early from a static flop at ck4 leaves about 75 ps of setup for the ck1 gate flop at ss_cold.
     - fire_early comes from a TSPC flop at ck4 whose evaluate stack has its clocked device on top, so its first-stage node no longer droops (fire_early falls 195 ps after its clock copy at ss_hot, from 310 ps). The ck1 gate flop clocks through two inverters, whose delay grows with the corner, so it closes after every firing cycle at ss_hot.
     - Pulse-path bench at tt and ss_hot (all four triggers fire and every gate closes), fire-line bench at tt (eight lobes in four pulses), the chip bench's setup and hold print. The slow corners still lose their lobes in the predriver (R21).
   * - R21
     - high
     - Both 60 ps end lobes are lost in the chip at tt, because the combiner nodes carry 60 to 65 fF and the predriver shrinks their narrow dips.
     - The term windows are widened by a falling EC copy 36 ps slower than a rising one at tt, which makes up for the line's rail skew, and the end terms' copies are retimed so that each end dip widens on its free side. The dip-width budget is not met (120 ps passed at full swing with a balanced chain).
     - ``chip.lobes`` at tt. ``benches/predriver_dip.sp`` (run by ``signoff sim``, outside CI) finds the narrowest dip passed at full swing, 110 ps on both positions at tt, 200 ps at ss_hot, none at ss_cold and 65 ps at ff_cold, against end-term dips of 94 to 129 ps under half the supply in 24 mismatch samples at tt (``make pulse-mismatch``, commit 1288261, extracted edge combiner), so the 0.7 budget is not met. The 120 ps terms now carry margin too: ``term_pass_margin`` holds every term's passed width to at least 90 ps in those samples (91.3 ps or more). Twenty sizings in three arrangements and five arrangements with the select behind the first gates did not close it, and ``sizing/pulse_chain.sp`` shows that eight equal static inverters pass nothing under 90 ps at ss_hot even at fanout 1, so a static predriver that carries the lobe as a pulse cannot meet the budget there (design notes, pending ``predriver_dip_budget``).
   * - R22
     - medium
     - A window with no pulse gave lobes, a centre and a net area from numerical noise.
     - The pulse measurements refuse a window whose largest peak is under 0.02 V, so its rows fail as missing.
     - ``test_microvolt_window_gives_no_figure`` in the measurement tests.

Review of the corner landing
----------------------------

Only the finding that the pulse path's present design touches is listed here.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R26
     - high
     - End lobes pass only through corner-dependent window skews, and the net area is 67 % at tt.
     - Predriver positions alike, the last term widened at its free end by t14 and c15 loads. The falling-copy skew and nb1's pull-up remain.
     - ``function_mismatch``, ``net_area`` (pending).
