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
DR-13 to DR-22 were estimates from reading. Each fix below was run in the
second circuit. Where a figure comes from a run outside CI, the run is named.
"CI" means the rows of ``signoff run`` in ``.ci/run``, whose figures are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - DR
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 12
     - serious
     - In the lean PFD each output was a NAND of its clock and its state
       node, so dn ended when fdiv fell, one VCO period after it rose.
     - The second stage of each flip-flop is a static latch, so each output
       holds from its clock's edge until the clear. The PFD has 39 MOS, its
       outputs taken from the latch nodes in one stage each.
     - The ``pfd`` bench of ``signoff/pfd.toml`` (extracted PFD, pump and
       bias): fdiv high for one VCO period, leads of 0 to 50 ns either way;
       rows ``pfd_reset``, ``pfd_width_difference`` and ``pfd_charge_sign``;
       rows ``lock_typ`` and ``lock`` (CI).
   * - 13
     - serious
     - The ring was not starved on a 0.9 V rail, so df/dvreg was +337 MHz/V at
       slow_cold, +60 at typ and -123 at fast.
     - The ring runs on its own rail with a 21 pF cap_cmim, fed from vreg by
       one cascoded PMOS source; the vctrl V-to-I sums into the source's
       reference; the bands switch extra source legs; lvlup takes two ring
       phases.
     - Row ``push`` (CI). df/dvreg is 21 to 28 MHz/V at DC and 41 to 54 MHz/V
       at 2 MHz (``vco_push``), so the 2 MHz figure misses the planned 30
       (``vco_dfdvreg_2mhz`` in ``signoff/pending``).
   * - 14
     - serious
     - The regulator's load cascodes had their bulks on vdd, so body effect
       moved the Miller node with vdd.
     - NMOS cascodes on the input pair, gates on the 0.68 V tap, with the
       Miller capacitance into their source. PMOS cascodes with their bulks on
       their sources went into triode at fast, where a gate referenced to vss
       cannot serve both 1.08 and 1.32 V.
     - Row ``push`` (CI); ``vco_push`` prints vreg/vdd at 2 MHz: -14 to -18 dB
       against the planned -20 dB (``reg_psrr_2mhz``).
   * - 15
     - moderate
     - ibias_reg sat at 0.90 V, and the bench's ideal source hid it.
     - The ibias_reg node at 0.68 to 0.69 V; every bench feeds both bias pins
       through cascoded kit PMOS mirrors from vdd (``benches/bias.inc``), whose
       source keeps 0.387 V at 1.08 V.
     - Row ``push`` at slow and slow_cold (CI).
   * - 16
     - moderate
     - ``vco_push`` stepped vdd outside the operating range.
     - Steps inward at the ends of the range (1.08 to 1.13 V, 1.32 to
       1.27 V), ±50 mV at typ.
     - Row ``push`` (CI).
   * - 17
     - serious
     - The loop took 62 to over 95 CPU minutes a corner.
     - Pump legs 1-9 one device a position (cp 62 to 42 MOS), a PFD of 39 MOS,
       the ring 41 to 32 MOS, a 2/3 cell of 22 MOS instead of 27, the
       divider's reset buffer dropped, kit inverters for the p pins, and the
       drawn blocks extracted with each device's fingers joined: 292 PSP
       devices in the loop deck. ``set xtrtol=7`` with steps of at most 40 ps,
       which keep the ring's frequency within 0.2 % of a 5 ps run, and a
       reference shaped from a sine, whose pulse source had stopped the run at
       an edge (``doc/failures.md``). Trap is not used.
     - ``cpu_s`` and ``nr_iterations`` of the loop at every corner, and the
       whole run time (CI).
   * - 18
     - moderate
     - The VCO's starving reference is a feedback amplifier that no bench
       probed.
     - ``benches/vco_ref_loop.py``: Tian's probe at the searched band's
       operating point.
     - Row ``vco_ref_stability`` of ``signoff/curlo.toml`` at every corner
       (CI). No other feedback amplifier was added.
   * - 19
     - serious
     - The PFD's upb pull-down drove the shared 36 µm up switch through a
       pass gate, too slowly at slow_cold.
     - Local gate buffers inside cp, the same set on both sides: each PFD line
       drives one inverter for leg 0 and one NAND or NOR for legs 1-9, in both
       settings.
     - ``cp_pulse`` (``signoff/cp.toml``). On the first circuit at slow_cold
       it gave 30.4 % gain mismatch (wide, 0.3 V), shown in a run outside CI.
   * - 20
     - moderate
     - With dn leading in wide the legs dumped 50 µA into vrep, whose buffer
       sinks about 7 µA.
     - vrep on 20 pF with a fixed buffer tail; ``benches/cp_pulse.py`` drives
       the pump from the PFD with leads of 0.2 to 5 ns either way at 0.3, 0.5
       and 0.7 V in both settings.
     - Row ``cp_gain_mismatch`` of ``signoff/cp.toml``: 1.2 to 2.9 % on the
       schematic at the four corners in ``signoff sim`` runs outside CI. On
       the extracted pump 33.1 %, and 5.08 % (slow, narrow, 0.3 V) in CI since
       the pump was redrawn against its wiring couplings, 4.73 % after leg
       0's out switches were strapped beside their source, and 3.04 % worst
       (slow, wide, 0.3 V) once the legs' enable gates were driven from
       pre-inverters.
   * - 21
     - moderate
     - Narrow to wide while locked, the parked cascode gates of legs 1 to 9
       cut the pump for about three reference cycles.
     - Every cascode gate on vbpc or vbnc for good; legs 1-9 steered to the
       dump side in narrow.
     - Row ``cp_setting_recovery`` of ``signoff/cp.toml``: 0 cycles. The first
       circuit never came back within 1 % in the same bench (slow_cold, run
       outside CI).
   * - 22
     - moderate
     - The start-up bench sensed the pump with a whole cp instance.
     - A three-device copy of leg 0's up half on vbp and vbpc, output at
       0.5 V.
     - Row ``startup`` (CI).

The review's layout requests were followed in ``layout/core.py`` where the
script could: common-centroid source and cascode groups with dummies, the
vbn and vbp arrays folded into two mirrored rows, amplifier pairs interleaved
in one dimension, switch pairs sharing a source side by side, and up/upb and
dn/dnb on tracks with a grounded track on either side. One array across the
pump and the bias, two-dimensional quads and sensing vctrl at the pump's out
node are not done.

Changes since the review
------------------------

The second ring follows the plan's cascoded rail source, but its reference
current still comes from the first circuit's Vgs/R amplifier, now with a
start-up that lets go once the ring runs, and the bands switch extra source
legs instead of summing into the reference. The reference has a review of
its own below, "Review of the VCO's reference".

Review of the corners landing
-----------------------------

The circuit of the corners landing was read as netlists with its CI figures,
and the VCO's rail source was run in ``.noise`` with the ring replaced by a
source at the rail's running voltage. The figures below name their runs:
``signoff sim`` runs outside CI on the named corners, or the rows of the CI
run given in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 28 26

   * - DR
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 23
     - serious
     - The ring's frequency follows its rail current, and the Vgs/R
       reference's 3.8 µA branch reaches the rail about 308 times larger with
       nothing filtering it: 326 pA/√Hz at 1 MHz, L(1 MHz) about -81 dBc/Hz,
       several hundred ps of jitter against 20 ps.
     - Not landed. A rail source with a filtered, degenerated floor device,
       only the vctrl share through a 1:1 mirror and the band legs switched
       in their drains reached 14.4 to 16.3 pA/√Hz and -107.1 to
       -110.4 dBc/Hz at the four corners (``vco_noise``, ``model_noise``),
       but its floor precharge left the loop's C1 drifting from 0.51 to
       0.38 V over the loop run at typ. A third cut, whose floor settles
       within 1.3 mV of its precharge, gave -106.8 dBc/Hz at typ with more
       1/f noise from its smaller floor device, so the corners circuit's
       source stays (``doc/failures.md``).
     - Own row ``vco_phase_noise`` and row ``jitter`` (``model_noise``), both
       in ``signoff/pending`` with ``vco_rail_source``.
   * - 24
     - serious
     - The band switches pass 4kT·R_on to the band legs' gates, multiplied by
       the legs' gm: 13.8 pA/√Hz in band 1, 31 pA/√Hz in band 3.
     - In the rail source above, the legs' gates stay on the shared gates and
       a PMOS in each leg's drain switches it. Not landed with it.
     - ``vco_phase_noise`` (pending), whose shares name each device.
   * - 25
     - moderate
     - The V-to-I's floor device enters triode at the low end of the window,
       so Kvco reaches 407 MHz/V near 0.43 V at slow_cold; fast_hot_low needs
       vctrl 0.38 V in the lowest band.
     - With the corners circuit's VCO the loop locks at 0.456 to 0.560 V,
       Kvco 160 to 191 MHz/V at lock (``model_noise``, four corners).
     - Row ``loop_stability``: 51.8° (wide, slow_cold) to 60.1°; pending rows
       ``vco_kvco_spread`` and ``crossed_vco_band``.
   * - 26
     - moderate
     - Lock time moves with the start by more than the agreement allows: a
       10 ns shift of the first edge moves it by half.
     - The behavioural loop (``model/timeloop.py``) starts from the transistor
       run's first fdiv edge with its vctrl, C1's voltage, the matching
       loop's replica node and the PFD's state, with the ring's f(vctrl) from
       0.35 to 0.85 V in the chosen band, the pump's down current up to 0.9 V,
       its up current and the replica's current over the output and the
       replica node with that node's capacitance, and the filter's R, C1 and
       C2 from short runs at the corner, and the modulator model's ratios,
       checked against the p pins. The lock time comes from the same code.
     - Row ``lock_time_agreement`` (``loop``, every corner).
   * - 27
     - moderate
     - The fractional spur scales as 20·log of the pump's up/down gain
       difference, -45 dBc at about 4.3 %, and the extracted pump was at
       5.08 %.
     - The spur model folds the modulator's own sequence, seed included,
       through the extracted pump's charge per pulse at the lock vctrl for
       leads of 0 to ±5 ns (``model/spur.py``). Leg 0's out switches have
       their gate straps beside the source: 4.73 % worst (slow, wide,
       0.3 V), 2.0 to 3.1 % at 0.5 V. The PFD lines drive leg 0's inverters,
       now 1.4/3.2 µm, and a 1.1/2.8 µm pre-inverter each, which drives the
       legs' NAND (its series NMOS at 9 µm) and NOR, so that the lines no
       longer see those gates: 3.04 % worst, 0.13 to 2.97 % elsewhere.
     - Row ``spur`` (stretch), -51.1 to -47.4 dBc before the pre-inverters;
       row ``cp_gain_mismatch`` of ``signoff/cp.toml``, 3.04 % worst with
       them (``signoff run signoff/cp.toml`` outside CI).

Review of the VCO's reference
-----------------------------

The Vgs/R reference (xr0, xmx, xmpd, xmd, the start-up xsup, xsin and xsu, the
amplifier xma, xmb, xrt, xmla, xmlb and xcgp, and the copies of vr, xmf and
xmpcn) was read as a netlist and run outside CI: ``vco_ref_loop`` and
``vco_ref_start`` with ``signoff sim`` at the four locked and the four crossed
corners, and decks for the running operating point, supply ramps, step
responses, sensitivities and mismatch. No cell was changed.

Every device of the reference is saturated at the eight corners, the
amplifier's inputs sit within 2.1 mV of each other, and the start-up device
carries at most 5.6 nA once running. The loop has one equilibrium at vreg 0.6
to 0.95 V at every corner, with a pull-down of at least 0.58 µA above it. With
the start-up device's gate tied low the pull-down falls to about 1 nA and a
ramp does not start the reference within 5 µs, while an operating point and a
closed-loop sweep of vreg still find the running point, so ``vco_ref_start``
and its own row judge the pull. From 1 µs ramps the reference current is
within 2 % 0.95 to 1.61 µs after vreg reaches 90 %. The phase margin is 54.6
to 62.9° at the locked corners and 57.0 to 62.1° at the crossings, and a
current step settles without overshoot of its final value, the last 16 to
26 % arriving with the vr node's 141 to 217 ns time constant. Mismatch moves
the current by 1.04 % (σ, 30 seeds at typ) and the floor by 1.95 %.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 28 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - REF-1
     - moderate
     - The reference falls 0.19 %/K (19.7 to 16.0 µA from -20 to 85 °C at
       typ) and the floor copy with it, -0.46 MHz/K at the ring. It cancels
       most of the rest of the VCO's rise: at fixed vctrl the ring runs at
       385.1, 394.1 and 401.4 MHz at -20, 27 and 85 °C, and a flat floor
       would leave about +64 MHz over the range.
     - Any new floor source keeps a coefficient near -0.15 %/K, or the band
       search is repeated over temperature. Recorded here and in the cell.
     - No row; the band search at each corner and the crossed corners' band
       check.
   * - REF-2
     - moderate
     - At 2 MHz, vr carries 2.8 mV/V of vreg (0.27 mV/V at DC), and the
       floor copy moves the ring by 17.9 to 22.6 MHz/V (5.8 to 8.5 at DC)
       over the locked corners, the whole ps current by 31.3 to 36.2 MHz/V.
       These are open-loop estimates from ring transients and AC runs with
       an ideal vreg.
     - xmf's gate fed from vr through an rppd: in a copy at typ, 80 kΩ took
       xmf from 4.52 to 3.00 µA/V at 2 MHz and the margin from 58.5 to
       65.5°. It needs an rst bypass for the start. Not landed.
     - ``vco_dfdvreg_2mhz`` in ``signoff/pending``.


Later findings
--------------

Two faults were found after the model landed, each by a bench that now stays.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 28 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LVL-1
     - serious
     - At ff, 1.32 V, 85 °C the ring's 0.38 V swing cannot flip the
       cross-coupled shifter, so fdiv has no edge and the loop never locks.
     - Current-mirror shifter whose edges follow the ring's swing.
     - Row ``chain_divide`` (``vco_chain``), crossed corners.
   * - REG-1
     - serious
     - Broken at xm1's gate with xcc in place, the regulating loop had
       33.6° at fast; the drain probe read the Miller loop's 72°.
     - Mirror 40/2 µm, pole ten times the crossover; 6 pF Miller.
     - Row ``reg_stability`` (``reg_loop``).
