Design review findings
======================

This is the project's own table of the findings of the *Design review of the
IF channel plan*. Each row names the failing case in our words, its severity,
what the design does about it, and the row or test that watches it. Where a
state (met, missed or not yet built) is given in the first two sections,
it is what the whole ``signoff run`` of 2026-12-24 (out folder
``work/full``, schematic) printed; the third section names its own runs.
The pending list in ``signoff/pending`` names every row not yet met.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - 1
     - The trimmed f0 drifts out of ±5 % at ss, 85 °C (half a step low) and
       at ff, −20 °C (half a step high), because res_high_po moves +3.35 %
       and −2.1 % about 27 °C and nothing cancels it.
     - serious
     - One PTAT unit (a share of 1/6) of the master's injected current
       comes from the ΔV\ :sub:`GS`/R reference, against the constant I_REF
       (``ifc_core``, injection section).
     - rows ``f0`` and ``f0_mismatch`` at −20, 27 and 85 °C at every corner
       (``ac`` bench). ``f0_mismatch`` met; ``f0`` met except at slow_cold
       and 85 °C (18.50 MHz, pending), where the tuning loop runs out of
       range (finding 8)
   * - 2
     - Four bits at 3 % span only 1.03\ :sup:`15` = 1.56, while f0 spreads
       about 1.62 to 1.65 over the kit's RC corners; the step and the span
       cannot both hold.
     - serious
     - The span is kept; the taps are spaced geometrically so that every
       corner trims into ±5 %. The 3 % step stands as an unmet project item
       with this arithmetic.
     - ``ac`` prints ``trim_step_max_pct`` and the untrimmed f0 at codes 0
       and 15; project row ``trim_step``, missed (3.64 to 3.81 %, pending)
   * - 3
     - A trim step of 56 to 93 Ω a side is smaller than one head of a narrow
       res_high_po device, so narrow segments give 11 % steps.
     - serious
     - Every string segment is a group of wide devices in parallel, and
       each tap is computed with the head term (``ifc_rstring``).
     - the trim search of every tuned bench; ``ac`` prints f0 at every code
       and the largest step
   * - 4
     - At fast_hot the fixed-current gain stage loses about 4.8 dB, and the
       envelope stays under the slicer's trip.
     - serious
     - ``ifc_amp`` runs its pairs in weak inversion on PTAT tail current,
       so the gain is a ratio of like resistors; the followers of
       ``ifc_det`` run in weak inversion.
     - rows ``ook`` (met at every corner) and ``ook_mismatch`` (missed in 3
       of 8 samples through the slicer's offset, pending)
   * - 5
     - With an identical replica the slicer's threshold is zero, so DATA
       sticks high after the first 1.
     - serious
     - The replica followers of ``ifc_det`` run at k times less current, so
       envref sits above the idle envelope and the slicer starts low.
     - row ``ook_typical`` (met)
   * - 6
     - Benches run with one fixed trim code, so the extreme corners sit
       8 to 9 dB down at the carrier.
     - serious
     - Every tuned bench command (ac, ook, wake, noise, stab) runs the trim
       search itself at the corner's process, 27 °C and 1.8 V, and prints
       the code; a mismatch sample trims as its own die in the same
       ngspice process.
     - every tuned row; ``ifc.trim`` tests
   * - 7
     - DATA is gated by READY, whose flip-flops have no defined state at a
       DC operating point.
     - serious
     - The ook run starts from a VDD ramp with PD high, releases PD, sends
       the pattern after READY, and fails if READY is low at the first bit.
     - rows ``ook_typical`` and ``ook``
   * - 8
     - At ss, 1.62 V, 85 °C and code 15 the triode needs VC near
       VDD − 0.05 V, the error amplifier clips and f0 lands low.
     - serious
     - The triode device is W/L = 0.65/1.2 and the error amplifier's output
       stage reaches VDD − 0.1 V at 5 µA (``ifc_core``, ``ifc_erramp``).
     - row ``f0`` at slow_cold and 85 °C, missed (18.50 MHz, pending): the
       loop still leaves its range there, so this finding is open; the
       crossing runs are not yet made
   * - 9
     - The tuning loop's gain doubles at ff, −20 °C and code 0, where no
       margin was checked.
     - serious
     - The loop-margin rows run at −20, 27 and 85 °C at every corner; the
       ``stab`` command measures every loop by double injection.
     - rows ``tuning_loop_margin`` (80 to 86°) and ``cmfb_margin`` (62.6° or
       more), met except at slow_cold and 85 °C, where the loop has no
       crossover (pending)
   * - 10
     - With I_REF at 10 µA the master's sources mismatch by about 4 %.
     - minor
     - I_REF is 30 µA, and the reference diode, string source and injection
       are fingers of W = 10, L = 4.
     - row ``f0_mismatch``
   * - 11
     - A CLK left running in power-down costs current; READY comes 130 to
       131 cycles after PD; a power-up with PD low leaves the counter
       random.
     - minor
     - The clock gate (the kit's integrated clock gate) opens only after
       the two-stage synchroniser releases; PD must be high while VDD
       ramps and CLK static in power-down; READY timing is stated as it
       is.
     - rows ``powerdown_current`` (power bench, CLK low in sleep),
       ``logic_bench`` (0 failures, RTL and gate netlist in Icarus) and
       ``logic_reset`` (0 unknown outputs, after the clock gate's clock was
       held low in power-down, see the sequencer's design notes)
   * - 12
     - The noise budget counted 2 of the 12 loop units; the floor is near
       400 µVrms against the 300 µVrms stretch.
     - minor
     - No power is spent on the stretch; the row is printed as unmet.
     - row ``input_noise`` (stretch, gates nothing): 1336 µVrms at tt and
       1546 µVrms at fast_hot, unmet

Second review
-------------

Three cases found by reading the plan, each checked here with the shortest
simulation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - What was run
     - State and fix
   * - 1
     - The power-down current was read before the channel had run, so the
       slicer's gain-stage output, left between two off devices, could
       drift to mid-supply during a long sleep and draw tens of µA in its
       inverter.
     - ``power`` bench at tt: the channel wakes, runs past READY, sleeps
       10 ms with CLK low, and the current is averaged over the last
       10 µs.
     - Fixed. ``ifc_slicer`` ties its gain-stage output to a rail in
       power-down, and the power bench now measures after activity and a
       10 ms sleep: 1.54 nA at tt, 1.06 nA at slow_cold and 9.13 nA at
       fast_hot against 1 µA (row ``powerdown_current``, met).
   * - 2
     - READY could rise before f0 is within 5 %, with every row met, since
       ``wake_settle`` allows 10 µs and READY comes after about 8.1 µs.
     - ``wake`` bench at tt, which prints ``t_settle_us``, ``t_ready_us``
       and their difference ``ready_margin_us``.
     - Fixed by a project row, ``wake_before_ready``: READY must come after
       the settling, at every corner. Met: READY comes 2.60 µs (slow_cold)
       to 3.60 µs (fast_hot) after f0 has settled.
   * - 3
     - Capacitance on a unit's source nodes bypasses the triode and gives
       phase lead, which lowers Q; a budget that only counts lag misses it
       until layout.
     - ``ifc_core`` alone at tt, code 8, with 2 fF (the schematic's
       estimate), 12 fF and 22 fF on every source node: Q 4.96, 4.49 and
       4.11, about +0.021 in 1/Q for each 10 fF.
     - Held as a project row, ``q_source_wiring``: the ``ac`` bench adds
       10 fF to every source node of the trimmed part and Q must stay in
       4 to 6.5. The Q budget counts this lead with its sign (``ifc_core``
       design notes).

Review of the first whole circuit
---------------------------------

Cases found by reading the measured misses of the first whole circuit with
the revised plan. Unless a row names another run, the state is what the
first ``.ci/run`` on a clean clone with the extracted core printed (commit
ea834bc, out folder ``build/signoff/ifchannel`` of that clone).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - 13
     - The trim span is short at both ends: fast_hot needs code 0 and
       slow_cold code 15, so nothing is left for mismatch or extraction.
     - serious
     - The taps are re-placed for equal f0 steps of about 4.5 % (span
       about 1.93 on the schematic), computed with the head term. On the
       extracted core tt, slow_cold and fast_hot trim to codes 8, 14 and 1
       (``work/layout/run5``).
     - ``ac`` prints the code and f0 at codes 0 and 15; rows ``f0``,
       ``f0_mismatch`` and ``f0_fast_low_supply``, met (19.43 to 20.23 MHz
       over corners and temperatures). ``trim_step`` stays unmet, 4.53 to
       4.86 % (pending)
   * - 14
     - At ss, res and cap high, 1.62 V and 85 °C the triode runs out of
       range and f0 falls to 18.50 MHz.
     - serious
     - The triode is w = 0.42, l = 1 in each half-unit (W/L 0.84 a
       unit).
     - project row ``vc_headroom`` at every corner and temperature, met
       (0.154 V at slow_cold and 85 °C); rows ``f0``,
       ``tuning_loop_margin`` (74.4° or more), ``cmfb_margin`` (57.4° or
       more), met
   * - 15
     - At ff and −20 °C f0 moves 0.4 to 0.7 % a millivolt of common-mode
       error between master and slaves, and the servo pair had about 7 mV
       of offset.
     - serious
     - One VCM node, every current of the common-mode balance built from
       fingers of the unit's own devices, servo pair 4/8 and CMFB pairs
       4/4. Each pair meets 1 mV by Pelgrom's law, but the whole-channel
       check still gives 3.4 mV on A and 6.0 mV on B (one sigma, 8 draws),
       so the budget line is missed (pending ``cm_tracking``).
     - project rows ``f0_cold_mismatch`` and ``f0_hot_mismatch`` (16
       samples), met: 19.54 to 20.26 MHz and 19.59 to 20.76 MHz
   * - 16
     - The slicer's offset lets three of eight mismatch samples hold DATA
       high.
     - serious
     - lvt pair 2 × 10/4 a side, loads and cross-coupled pair 2/4, tail
       20 µA: 1.81 mV offset (one sigma, 30 draws, ``work/corners/slicer``).
     - row ``ook_mismatch``: 0 errors in all 8 samples, met
   * - 17
     - The whole run took 4,379 s on 8 cores, with eleven ook transients
       of about 30 minutes each.
     - serious
     - ook and power start from the operating point with READY set by an
       initial condition, only wake counts, CLK through a kit clock buffer,
       power sleeps on a 100 µs step, mismatch samples of ``ac`` step to
       their code, faults aim at a row without temperature points.
     - every transient prints ``cpu_s`` and ``tran_points``; the bench
       notes give each bench's time. The run of ea834bc took 26 min 16 s
       on 8 cores and 11,152 CPU-seconds. After KLU went into the ook and
       wake transients, the ``.ci/run`` of 3c73c67, with the model, logic
       and flow benches and all four faults, took 23 min 8 s and 9,295
       CPU-seconds, inside the aim. The ac runs still miss their own cap
       (pending ``ac_run_time``)
   * - 18
     - No row checked the count once the counting settings changed.
     - serious
     - Project row ``ready_count``, 129 to 130 cycles after PD falls. The
       sequencer alone counts 129.50 cycles at all three corners with the
       chosen settings (``work/rt/seq``).
     - row ``ready_count``, met (8.093 to 8.094 µs)
   * - 19
     - A fault planted in the schematic of a drawn leaf changes nothing.
     - serious
     - The layout fault stops the MIM array's loop one row short in a
       copy of ``layout/core.py``, rebuilt by ``make gds`` and caught by
       LVS. The circuit fault sits in ``ifc_bias`` (start-up enable on
       PD) and fails ``reference_startup``. The fault that moves the model
       puts four injection fingers a side in ``ifc_tune`` instead of five;
       the model bench reads the lower injection through its tuning block
       and its own trim runs out at slow_cold, so it fails
       ``model_f0_trimmed`` (17.40 MHz in a design run).
     - the ``[[fault]]`` entries of both configurations
   * - 20
     - The ac and stab commands looked for units and loop nets in the old
       ``ifc_core``.
     - serious
     - ``ac`` finds the 34 triodes of ``ifc_gmc`` (gate on ``vc``) in
       either netlist form and adds its own capacitors on their nets;
       ``stab`` breaks its loops at ``ifc_tune``'s driving pins.
     - rows ``q`` (4.65 or more) and ``q_source_wiring`` (now at −20, 27
       and 85 °C, 4.14 or more), met on the extracted core. The stab rows
       run there too; ``string_servo_margin`` read 44.0° at fast_hot and
       −20 °C, and 67.4° after the servo's Miller capacitor was enlarged
       (``work/servo/stab_fast_hot``)
   * - 21
     - Five-unit groups cannot share one centroid in two rows.
     - minor
     - Each unit is two half-units with their own source nodes, in two
       rows point-symmetric about the centre, with dummies at the ends.
     - ``layout/core.py``, LVS in ``signoff/core.toml``
   * - 22
     - An AC row on ``ifc_gmc`` alone cannot bias A and B.
     - minor
     - The deck of ``signoff/core.toml`` includes ``ifc_tune`` and
       ``ifc_bias`` as schematics.
     - row ``core_q``, met (4.92 to 5.02)
   * - 23
     - The PTAT share was to come from the drawn string, which stays a
       schematic.
     - minor
     - The share stays set from the schematic string with the kit's head
       term.
     - rows ``f0`` at −20 and 85 °C
