Design review
=============

The plan was read by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below is a failing case that they
worked by hand or by numeric evaluation of the loop equations. The table keeps
the fix that the design carries and the bench or pending row of this project
that covers it. A finding whose bench is not built yet names its row in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 28 26

   * - DR
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Narrow setting at 40.3 with a 220 kHz crossover and C2 = C1/20. A
       passive second-order filter falls at only 40 dB/decade above the C2
       pole while MASH 1-1-1 noise rises at 40 dB/decade, so quantization
       noise stays flat near -88 dBc/Hz from 1 to 4 MHz and jitter reaches
       about 46 ps against 20 ps.
     - Narrow crossover 120 kHz, wide 380 kHz, C1/C2 about 16, Kvco about
       150 MHz/V, VCO at -107 dBc/Hz at 1 MHz with a 1/f³ corner of at most
       100 kHz (second review, case 1).
     - Row ``jitter`` (``model_noise``), pending with the model.
   * - 2
     - serious
     - Wide setting with C2 = C1/20 and a Kvco spread of 2:1: the crossover
       moves to 1.3 MHz and the margin with the sampling delay falls to 38°.
     - C1/C2 about 16 at 380 kHz, Kvco spread at the lock point at most 1.4:1
       over corners and bands.
     - Row ``loop_stability`` (``model_noise``), pending with the model. The
       Kvco at the lock point is printed by the band search of ``loop``.
   * - 3
     - serious
     - A plain Miller capacitor ties the regulator's pass gate to vreg, so
       vdd ripple at 2 MHz reaches the pass device's gate-source voltage
       against a loop gain of about 3, giving about -10 dB and 79 MHz/V.
     - Miller capacitance through a cascode into the first stage's
       vdd-referenced load, so the pass gate follows vdd at 2 MHz.
     - Rows ``push`` (``vco_push``, DC step and 0.2, 1, 2 MHz ripple) and
       ``reg_stability`` (``reg_loop``).
   * - 4
     - serious
     - A VCO whose starving currents do not depend on vreg has
       ∂f/∂vreg ≈ -f/vreg ≈ -450 MHz/V.
     - Band legs and the vctrl V-to-I reference draw currents proportional
       to vreg through rppd.
     - Row ``push``; ``vco_push`` prints ``dfdvreg_mhz_per_v``.
   * - 5
     - serious
     - At the slow corner vreg leaves 0.17 V across the pass device. A pass
       device or a reference mirror from vdd in triode loses its rejection.
     - Vref is ibias_reg through the reference rppd itself, RC-filtered. The
       pass PMOS is sized to stay saturated at 0.17 V and 1.3 mA.
     - Row ``push`` at slow and slow_cold, with the DC step.
   * - 6
     - serious
     - p registered on fdiv's rising edge changes while the first 2/3 cell
       still samples p0. The mean ratio stays right, so lock passes, but an
       unshaped error of about 380 ps rms appears.
     - p changes on fdiv's falling edge. The loop bench counts VCO edges in
       every divider period against the logged 32 + P.
     - The divide check of ``loop``: any difference fails the run, and with
       it rows ``lock_typ`` and ``lock``.
   * - 7
     - serious
     - One bias net feeding diodes in both the regulator and the pump bias
       gives each half the current, Vref ≈ 0.45 V and no lock.
     - Two bias pins, ibias_reg into the reference rppd and ibias_cp into
       the pump's diode, each scaled per corner by 260 Ω / rsh_rppd.
     - Row ``lock_typ``. Every bench feeds each pin from its own mirror of
       ``benches/bias.inc``.
   * - 8
     - serious
     - Power-up with the filter discharged: vctrl = 0 V is below the
       matching amplifier's range, the servo turns every up leg off and
       nothing lifts vctrl.
     - Pin rst precharges vctrl to 0.5 V from a vreg tap and holds the
       divider and the PFD reset. The amplifier's output is clamped so the
       up current stays at 50 % or more below 0.3 V.
     - Row ``startup``: every node from 0 V, supply ramp, rst released, pump
       current checked at the end.
   * - 9
     - moderate
     - Lock-time agreement ill-defined: the 32-cycle mean is inside the band
       from the start, per-cycle frequency carries 0.47 % rms of MASH noise,
       and the start phase sets the transient arbitrarily.
     - Deterministic start (rst released at 0, reference's first edge 50 ns
       later). Lock time is the last exit of the 16-cycle sliding mean from
       ±0.2 %, interpolated.
     - ``loop`` prints ``lock_time_us``. Row ``lock_time_agreement`` is
       pending with the model. The measurement has its own tests in
       ``tests/test_measure.py``.
   * - 10
     - moderate
     - A ring at its DC point draws about three times its running current,
       so an AC probe at that point reads the regulator's margin about 10°
       high.
     - AC loop gain with the ring's DC current matched to its running
       average within 10 %, in each band.
     - Row ``reg_stability`` (``reg_loop``).
   * - 11
     - moderate
     - About 450 transistors for 7.6 µs take 22 to 44 minutes a corner on
       one thread, past the 30-minute default for a run.
     - The loop bench allows 60 minutes and prints its CPU seconds. Faults
       never aim at the loop.
     - ``cpu_s`` of ``loop``; CI time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 28 26

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - Blocks that just meet their budgets give about 23 ps, not 17 ps. MASH
       noise through the narrow loop integrates to 12 ps over both sidebands
       (the plan counted one), and a VCO at -105 dBc/Hz with a 200 kHz 1/f³
       corner leaves 18 ps.
     - MASH budgeted at 12 ps. The VCO target tightened to -107 dBc/Hz at
       1 MHz with a 1/f³ corner of at most 100 kHz.
     - Row ``jitter``, pending with the model and ``model_noise``.
   * - 2
     - moderate
     - The buffer that holds vrep at vctrl is a feedback amplifier driving
       the dump node of ten legs. A poor margin there is seen by no DC sweep,
       by no probe of the matching amplifier and by no 32-cycle mean.
     - ``cp_loop`` also breaks the buffer's loop, in both settings at 0.3,
       0.5 and 0.7 V with the pump as its load, and prints every margin.
     - Row ``cp_amp_stability`` (``cp_loop``), which judges both amplifiers.

Review of the first whole circuit
---------------------------------

The first whole circuit was read again as netlists and benches, with its CI
figures and failure notes, by reviewers who had no part in its blocks. Rows
DR-13 to DR-22 are estimates from reading. Each must be shown first by the
shortest simulation that would show it, and is entered as not reproduced where
that run does not fail. Apart from DR-17, whose simulator settings were
tried, none of them has been run yet, so each stands as open with the pending
row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 28 26

   * - DR
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - serious
     - In the lean PFD each output was a NAND of its clock and its state
       node. The divider's fdiv is high for one VCO period, so dn ended when
       fdiv fell and a lead of fdiv became a long up pulse. vctrl ran to the
       rail at typ, slow and slow_cold.
     - The second stage of each flip-flop is a static latch,
       not(state and (clock or output)), so each output holds from its clock's
       edge until the clear. ``model/size_pfd.py`` drives fdiv with the
       divider's 2.48 ns pulse, with leads of either input from 0.1 to 50 ns.
     - Rows ``lock_typ`` and ``lock`` (``loop``). With the held outputs the
       loop locks at typ in ``signoff sim signoff/curlo.toml loop --corner
       typ``: 0.019 %, lock time 3.18 µs, 0 divide errors in 71 periods. A PFD
       bench with rows of its own is not built yet (``pfd_bench`` in
       ``signoff/pending``).
   * - 13
     - serious
     - The ring is not starved on a 0.9 V rail, so df/dvreg is +337 MHz/V at
       slow_cold, +60 at typ and -123 at fast, and no trim resistor holds it
       at every corner.
     - A ring starved from one shared, cascoded PMOS source on vreg into the
       inverters' own rail, lvlup from two ring phases.
     - Open. Row ``push`` in ``signoff/pending``.
   * - 14
     - serious
     - The regulator's load cascodes have their bulks on vdd, so body effect
       moves the Miller node with vdd.
     - The cascodes' bulks on their own sources.
     - Open. Row ``push``.
   * - 15
     - moderate
     - ibias_reg sits at 0.90 V, leaving the SoC's source 0.18 V at 1.08 V,
       and the bench's ideal source hides it.
     - The ibias_reg node at most 0.7 V, both bias pins fed through kit PMOS
       mirrors in every bench.
     - Open. Row ``push``.
   * - 16
     - moderate
     - ``vco_push`` steps vdd by ±50 mV from the corner's supply, outside the
       operating range at slow, slow_cold and fast.
     - Steps inward at the ends of the range.
     - Open. Row ``push``.
   * - 17
     - serious
     - The loop takes 62 to over 95 CPU minutes a corner and the whole CI
       95.5 minutes against a hard limit of 120.
     - At most 300 PSP devices in the loop, trtol restored and trap where
       the loop then runs to its end at every corner; the loop prints its CPU
       seconds and Newton iterations.
     - Partly. ``loop`` prints ``cpu_s`` and ``nr_iterations``: 966574
       iterations at typ, 2130 s alone and 2297 s in the whole CI run, with
       gear and trtol 1. The whole ``.ci/run`` took 42 minutes. Trap stopped with a time step
       too small at typ and fast, and ``set xtrtol=7`` at every corner where it
       was run: typ, slow, slow_cold and fast under trap, typ and fast under
       gear (``doc/failures.md``). Neither is used. The loop deck still holds
       354 PSP devices. ``loop_cpu`` in ``signoff/pending``.
   * - 18
     - moderate
     - The VCO's starving reference is a feedback amplifier that no bench
       probes.
     - A loop-gain probe at every corner with a row of the project's own.
     - Open. ``review_vco_reference`` in ``signoff/pending``.
   * - 19
     - serious
     - The PFD's upb pull-down drives the shared 36 µm up switch through a
       pass gate and is too slow at slow_cold, so the pump's gain near the lock
       point steps with the phase.
     - Local gate buffers inside cp for the out and dump switches, identical
       on both sides.
     - Open. ``pump_transient`` in ``signoff/pending``.
   * - 20
     - moderate
     - With dn leading in wide the legs dump 50 µA into vrep, whose buffer
       sinks at most 7 µA, so up and down gains differ by 1.6 to 1.8 % with
       phase.
     - A transient pump bench with PFD-shaped pulses and a row of its own.
     - Open. ``pump_transient``.
   * - 21
     - moderate
     - Narrow to wide while locked: the parked cascode gates of legs 1 to 9
       share charge with vbnc and vbpc and cut the pump for about three
       reference cycles.
     - Every leg's cascode gates tied to vbpc and vbnc for good, legs 1 to 9
       disabled by steering.
     - Open. ``pump_transient``.
   * - 22
     - moderate
     - The start-up bench senses the pump with a whole cp instance, whose ten
       sources slow vbn.
     - One sense leg, a copy of leg 0, on the wide lines.
     - Open. Row ``startup`` in ``signoff/pending``.

Changes since the review
------------------------

The VCO's starving reference departs from the plan. At a fixed bias this ring's
frequency barely falls with vreg, so starving currents proportional to vreg
(the fix of DR-4) overcompensate by +142 to +170 MHz/V in simulation. The cell
uses a Vgs/R reference trimmed by a resistor from vreg instead. The change
has not had an independent review yet; it stands in ``signoff/pending`` as
``review_vco_reference``.
