Design review findings
======================

This is the project's own table of the findings of the *Design review of the
IF channel plan*. Each row names the failing case in our words, its severity,
what the design does about it, and the row or test that watches it. Every
state (met, missed or not yet built) is restated against run
``ci-b16e216``, the ``.ci/run`` on a clean clone of commit b16e216 (out
folder ``build/signoff/ifchannel`` of that clone, extracted core), unless a
row names another run. The pending list in ``signoff/pending`` names every row
not yet met.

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
       (``ac`` bench), met: 19.54 to 20.41 MHz over corners and temperatures,
       19.55 to 20.44 MHz over the samples
   * - 2
     - Four bits at 3 % span only 1.03\ :sup:`15` = 1.56, while f0 spreads
       about 1.62 to 1.65 over the kit's RC corners; the step and the span
       cannot both hold.
     - serious
     - The span is kept; the taps are spaced geometrically so that every
       corner trims into ±5 %. The 3 % step stands as an unmet project item
       with this arithmetic.
     - ``ac`` prints ``trim_step_max_pct`` and the untrimmed f0 at codes 0
       and 15; project row ``trim_step``, missed (4.53 to 4.90 %, pending, out
       of reach with three recorded attempts)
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
     - rows ``ook`` (met at every corner) and ``ook_mismatch`` (met, 0 errors
       in all 8 samples since the slicer was resized, case 16)
   * - 5
     - With an identical replica the slicer's threshold is zero, so DATA
       sticks high after the first 1.
     - serious
     - The replica followers of ``ifc_det`` run at k times less current, so
       envref sits above the idle envelope and the slicer starts low.
     - row ``ook_typical``, met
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
     - row ``f0`` at slow_cold and 85 °C, met (19.54 MHz) since the triode was
       resized (case 14); project row ``vc_headroom``, met (0.154 V there)
   * - 9
     - The tuning loop's gain doubles at ff, −20 °C and code 0, where no
       margin was checked.
     - serious
     - The loop-margin rows run at −20, 27 and 85 °C at every corner; the
       ``stab`` command measures every loop by double injection.
     - rows ``tuning_loop_margin`` (74.9° or more, at fast_hot and −20 °C)
       and ``cmfb_margin`` (48.8° or more, at fast_hot and 85 °C), met at
       every corner and temperature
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
     - row ``input_noise`` (stretch, gates nothing): 1391 µVrms at tt and
       1652 µVrms at fast_hot, unmet; see case 24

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
       power-down, and the power bench measures after activity and a 10 ms
       sleep: 1.72 nA at tt, 1.21 nA at slow_cold and 9.39 nA at fast_hot
       against 1 µA (row ``powerdown_current``, met).
   * - 2
     - READY could rise before f0 is within 5 %, with every row met, since
       ``wake_settle`` allows 10 µs and READY comes after about 8.1 µs.
     - ``wake`` bench at tt, which prints ``t_settle_us``, ``t_ready_us``
       and their difference ``ready_margin_us``.
     - Fixed by a project row, ``wake_before_ready``: READY must come after
       the settling, at every corner. Met: READY comes 2.59 µs (slow_cold) to
       4.09 µs (fast_hot) after f0 has settled.
   * - 3
     - Capacitance on a unit's source nodes bypasses the triode and gives
       phase lead, which lowers Q; a budget that only counts lag misses it
       until layout.
     - ``ifc_core`` alone at tt, code 8, with 2 fF (the schematic's
       estimate), 12 fF and 22 fF on every source node: Q 4.96, 4.49 and
       4.11, about +0.021 in 1/Q for each 10 fF.
     - Held as a project row, ``q_source_wiring``: the ``ac`` bench adds
       10 fF to every source node of the trimmed part and Q must stay in 4 to
       6.5. The Q budget counts this lead with its sign (``ifc_core`` design
       notes). Met on the extracted core, 4.11 or more.

Review of the first whole circuit
---------------------------------

Cases found by reading the measured misses of the first whole circuit with
the revised plan. The first state of each was what the first ``.ci/run`` on
a clean clone with the extracted core printed (commit ea834bc); the states
below are those of run ``ci-b16e216``.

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
       ``f0_mismatch`` and ``f0_fast_low_supply``, met (19.55 to 20.40 MHz over
       corners, temperatures and the low supply). ``trim_step`` stays unmet,
       4.53 to 4.90 % (pending)
   * - 14
     - At ss, res and cap high, 1.62 V and 85 °C the triode runs out of
       range and f0 falls to 18.50 MHz.
     - serious
     - The triode is w = 0.42, l = 1 in each half-unit (W/L 0.84 a
       unit).
     - project row ``vc_headroom`` at every corner and temperature, met
       (0.154 V at slow_cold and 85 °C); rows ``f0``, ``tuning_loop_margin``
       (74.9° or more) and ``cmfb_margin`` (48.8° or more), met
   * - 15
     - At ff and −20 °C f0 moves 0.4 to 0.7 % a millivolt of common-mode
       error between master and slaves, and the servo pair had about 7 mV
       of offset.
     - serious
     - One VCM node, every current of the common-mode balance built from
       fingers of the unit's own devices, servo pair 4/8 and CMFB pairs
       4/4. Each pair met 1 mV by Pelgrom's law, but the whole-channel
       check gave 3.4 mV on A and 6.0 mV on B (one sigma, 8 draws), so the
       CMFB loops are now the mirrored loops of case 25.
     - project rows ``f0_cold_mismatch`` and ``f0_hot_mismatch`` (16
       samples), met: 19.31 to 20.29 MHz and 19.65 to 20.63 MHz. The rows
       ``cm_tracking_a`` and ``cm_tracking_b`` measure the error itself: 0.68
       and 0.67 mV, met (case 25)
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
     - every transient prints ``cpu_s`` and ``tran_points``; the bench notes
       give each bench's time. The run of ea834bc took 26 min 16 s on 8 cores
       and 11,152 CPU-seconds, the run of 3c73c67 with KLU in the transients
       23 min 8 s and 9,295, the run of 78125cf, with each trim code started
       from the one before and 13 more ac runs, 25 min 51 s and 7,558, and
       the run of 12e6b1c 26 min 53 s and 8,573 CPU-seconds, the run of
       2b82895 on the restated tree 30 min 37 s and 9,948, over the 30-minute
       aim with the same timepoints as faster runs, and ``ci-b16e216``, with
       the model's VC sweep in 20 mV steps, 23 min 20 s and 7,774, inside
       it. The fast_hot corner ac run at 27 °C took 105.1 s in
       ``ci-b16e216`` against its minute, and 40.1 s in the run of be0ce20
       on the same machine (pending ``ac_run_time``)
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
     - rows ``q`` (4.59 or more) and ``q_source_wiring`` (at −20, 27 and
       85 °C, 4.09 or more), met on the extracted core. The stab rows run there
       too; ``string_servo_margin`` read 44.0° at fast_hot and −20 °C, and is
       65.8° or more since the servo's Miller capacitor was enlarged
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
     - row ``core_q``, met (4.78 to 4.98)
   * - 23
     - The PTAT share was to come from the drawn string, which stays a
       schematic.
     - minor
     - The share stays set from the schematic string with the kit's head
       term.
     - rows ``f0`` at −20 and 85 °C

Review of the built specification
----------------------------------

Cases found by reading the built specification's measured margins with the
plan's section Beyond the specification. Cases 24 to 30, 37 and 41 belong to
its first step, the quieter core that tracks its master; cases 29, 31 to 36,
39, 40 and 42 to its second step (sensitivity and gain control), and case
38 is left to its third (the master drawn whole). Unless a row names
another run, the state is what the final ``.ci/run`` on a clean clone
printed (run ``ci-b16e216``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - 24
     - The input noise is 4 to 5 times the floor for the specified Gm and
       C, set by the split tails (38 % of the power) and the fixed loads
       (25 %), not by the pair.
     - serious
     - Three attempts, recorded in the ``ifc_core`` design notes (section
       Noise of the unit): a shared tail does not fit the headroom,
       degenerated tails cost Q with the source wiring at fast_hot and
       −20 °C (3.60), and LVT loads on top cost Q at slow_cold and 85 °C
       (3.60), although they reached 1,206, 1,027 and 1,372 µVrms on the
       schematic. The unit is unchanged.
     - project row ``input_noise_budget``, missed (1390, 1151 and 1650 µVrms at tt, slow_cold and fast_hot, pending); the
       stretch row ``input_noise`` unmet, with the floor arithmetic in its
       pending reason
   * - 25
     - The common-mode error between the master's inputs and the slaves'
       nodes is several millivolts, so untrimmed f0 spreads over the
       mismatch samples and the extreme corners run out of codes.
     - serious
     - A mirrored CMFB loop with a lag, referred to the string centre. Left
       alone it winds up into a relaxation cycle after power-down release,
       so a start-up hold ties the slaves' lags to the master's for about
       4 µs (``ifc_core`` design notes, design failure Relaxation cycle of
       the slaves' CM loops after power-down release).
     - project rows ``cm_tracking_a`` and ``cm_tracking_b``, met (0.68 and
       0.67 mV, one sigma of 16 samples); ``f0_extreme_mismatch``,
       ``f0_extreme_cold_mismatch``, ``f0_extreme_hot_mismatch`` and
       ``trim_code_extreme_mismatch`` at slow_cold and fast_hot, eight
       samples each, missed and pending: slow_cold samples 2, 3 and 6 read
       18.79 to 18.93 MHz at −20 °C and samples 1 and 6 18.79 and 18.85 MHz
       at 85 °C after their 27 °C trim, three slow_cold samples trim to code
       15 and three fast_hot samples to code 0 (the devices added to the
       signal path gave every sample new draws)
   * - 26
     - More DC gain in the CMFB loops moves their crossover onto pcm's own
       pole.
     - serious
     - The mirrored loop puts its gain below the crossover with a lag on
       pcm; its large-signal recovery needed the start-up hold (case 25).
     - rows ``cmfb_margin`` and ``string_servo_margin`` at −20, 27 and
       85 °C (met, 48.8° and 65.8° or more); wake rows (met: settling 4.0 to
       5.5 µs, READY 2.59 µs or more after it)
   * - 27
     - The model's f0 was the front end's own admittance matrix, so
       ``model_f0`` could not fail.
     - serious
     - f0 from the laws with parameters from blocks of their own; the
       matrix only printed as a diagnostic. A copy with a Gm1 group of
       four units disagrees by 11.0 % (model notes, run
       ``work/gm1four/work/gm1_four``, schematic).
     - row ``model_f0`` (met, 0.64 to 1.46 %); the model notes' run
   * - 28
     - g from the master's law alone is 0.5 to 2.8 % off the built core,
       and the C terms left out gates on A and B.
     - serious
     - g is the law times one unit's slope-to-chord ratio at the tuned
       VC; every gate on A and B is counted.
     - row ``model_f0``, as above
   * - 29
     - The BER estimate takes the whole channel's noise and counts a false
       1 at the release level.
     - minor
     - The noise comes from ``.noise`` of the biquad at B and of the gain
       stage alone, weighted by the detector's envelope response from an
       AC run of the detector, and a false 1 is counted at the slicer's set
       level. The blocks' sum agrees with the whole channel's ``.noise``
       within 0.1 % at every corner.
     - ``tests/test_model.py`` (the false-one term against scipy's Rayleigh
       tail and against drawn Gaussian noise, passed); project rows
       ``sensitivity_noise_free`` (met, 8.8 to 9.5 mVpp) and
       ``sensitivity_ber_estimate`` (11.4 to 12.6 mVpp, missed at fast_hot,
       pending)
   * - 30
     - A noise or AC file cut at a row boundary, or with a garbled first
       row, was read without error.
     - serious
     - The readers check the requested start, stop and point count and
       skip no first line.
     - pytest with the cut and garbled cases in ``tests/cases``, passed
   * - 31
     - The gain stage's first pair is DC-coupled to its second, so node B's
       offset reaches the second pair amplified.
     - serious
     - The stages are AC-coupled (1 pF into 1 MΩ, 0.16 MHz), and the second
       pair's gates are biased from a replica of the first stage's output
       level.
     - project rows ``ook_margin_one`` and ``ook_margin_one_mismatch``
       (met, 27.9 mV or more at the corners, 30.4 mV or more over the eight
       samples, against 12 mV)
   * - 32
     - 12 mVpp lost bits on the extracted core, and 20 mVpp kept only 2 to
       4 dB.
     - serious
     - A quiet envref (case 42), a threshold of nU_T ln(4/3), and a slicer
       pair in weak inversion with 1.77 mV of offset (one sigma) that
       switches in about 60 ns at 3 mV of overdrive.
     - 10 mVpp received without error at the three corners (nominal runs,
       signal path notes); the ook margin rows (met); the model's
       sensitivity rows (case 29)
   * - 33
     - Strong inputs stretch every 1 bit, and above about 0.35 Vpp the
       biquad overloads.
     - serious
     - A GAIN pin that closes a native shunt across INP and INN for about
       20 dB less, and a hold sink of four half-unit stacks instead of
       three.
     - project rows ``gain_reduction`` (met, 16.7 to 23.1 dB at −20 and
       85 °C), ``reduced_gain_bit_errors`` (met, 0 at 1 Vpp) and
       ``reduced_gain_pulse_width`` (missed, 0.325 µs against 0.3 µs,
       pending); ``make amplitudes`` (pulses within 0.3 µs from 10 mVpp to
       about 800 mVpp with GAIN low above 100 mVpp, datasheet)
   * - 34
     - A continuous interferer at 10 MHz holds DATA high.
     - minor
     - The datasheet gives the largest interferer at 10 and 40 MHz with
       which 20 mVpp still slices.
     - ``make blocking`` (conditions note, datasheet): clean up to 40 mVpp
       at 10 MHz and 56.6 mVpp at 40 MHz at tt
   * - 35
     - f0 after trim follows IBIAS through the PTAT share.
     - minor
     - The datasheet gives the sensitivity (−0.24 % per % at tt, −0.38 % at
       slow_cold) and the drift allowed after trim (−4.7 % to +3.8 %).
     - ``make ibias`` (conditions note)
   * - 36
     - A slow PD edge moves READY out of its 129 to 130 cycles.
     - minor
     - The pin table asks PD to fall in at most 35 ns. The runs also found
       the clock gate racing the synchroniser from somewhere between 200 ns
       and 1 µs of fall (sequencer notes); no Schmitt input was built.
     - ``make pd-edge`` (conditions note)
   * - 37
     - The first array's A and B carried about a fifth of their 2 pF as
       wiring, a pin swap offset both sides of every unit, the MIM bottom
       plate had one via stack, no antenna or density check ran, and the
       routes to ``ifc_tune`` and ``ifc_amp`` had no wire load.
     - serious
     - The second array: a mirrored half-unit with no swap and centroid
       asserts, A and B at 191 fF each (9.5 % of 2 pF, 0.3 % apart), via
       stacks at both ends, fill blocked over the array, Magic's antenna
       check, and wire loads in ``ifc_core`` from a floorplan.
     - ``signoff/core.toml`` (PASS: DRC, LVS, extraction, ``core_q`` 4.78 to 4.98 and the layout
       fault); the antenna check in ``make test``
       (pending ``tool:`` row); every row on the new extraction
   * - 38
     - Only the master's units are drawn.
     - minor
     - Left to the plan's third step.
     - not yet built
   * - 39
     - res_high_po widths outside the kit's in ``ifc_bias`` and
       ``ifc_amp``.
     - minor
     - Every res_high_po device is now at 0.35, 0.69, 1.41 or 5.73 µm, and
       the gain stage's loads and the PTAT resistor share 1.41 µm.
     - the netlists; every row of the channel
   * - 40
     - A gain mode set by the sequencer cannot change after READY and starts
       in an arbitrary state.
     - serious
     - A GAIN pin instead (case 33), static while READY is high, gated off
       by PD in a NOR beside the shunt. GAIN does not pass through the
       sequencer, so the sequencer's reset test does not see it; the power
       bench checks the shunt open in power-down with GAIN low instead.
     - every bench drives GAIN; project row ``shunt_off_in_power_down``
       (met, 3.4 nV or less)
   * - 41
     - Documents stated old runs.
     - minor
     - Restated against the final run: this table, the pending list, the
       README and the datasheet. The trim-step reason now quotes the
       corner ratio from the run's code 0 and code 15 figures, no note
       names a machine path, the spread note's population counts the
       sixteen samples without the nominal run, and the flow note says
       that only the hot slow view is timed. The spread note was written
       again by ``make model-spread`` on the tree with the mirrored loops;
       its rc_ff_high run failed because the .noise operating point fell
       back to a transient start, and stays listed as failed there.
     - the documents, read against run ``ci-b16e216``
   * - 42
     - envref moves with the signal.
     - serious
     - envref is the replica's hold itself, and the replica's gates see vdet
       through a 0.5 µs filter. It moved by at most 0.8 mV over the 20 mVpp
       pattern at tt and fast_hot (signal path notes).
     - the ook margin figures of every corner and sample (met)
   * - 43
     - A 10 ns PD pulse on an awake channel sets no start-up hold; the
       biquad stays deaf while READY rises.
     - serious
     - PD must stay high for at least 1 µs (datasheet, Pins).
     - rows ``pd_pulse_bit_errors``, ``pd_pulse_recovery`` (met, run
       ``ci-35ba897``);
       ``pd_pulse_short_bit_errors`` (pending)
