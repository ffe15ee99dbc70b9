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

Changes since the review
------------------------

The VCO's starving reference departs from the plan. At a fixed bias this ring's
frequency barely falls with vreg, so starving currents proportional to vreg
(the fix of DR-4) overcompensate by +142 to +170 MHz/V in simulation. The cell
uses a Vgs/R reference trimmed by a resistor from vreg instead. The change
has not had an independent review yet; it stands in ``signoff/pending`` as
``review_vco_reference``.
