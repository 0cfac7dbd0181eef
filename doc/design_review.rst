Design review
=============

The design review document lists twelve faults found in the plan before
design work started, DR1 to DR12. The table gives each fault's failing case, its severity, what the
project does about it and the test or run that covers it. Where the part that
covers a fault is not built yet, the table names that part.

.. list-table:: First review
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - A wake figure taken against the same run's final value reads a reference
       stuck at zero current as settled, so ``startup_removed`` cannot fail.
     - The ``wake`` bench holds a reference run kicked into the live state by a
       2 µA pull on ``pbias`` for 100 ns, and stuck means below 10% of it.
     - ``signoff sim signoff/ota1.toml wake --schematic --samples 0`` on a copy
       with ``tests/faults/startup_removed.patch`` applied: 4, 2 and 4 stuck
       cycles at the three corners (design notes of ota1). The fault entries
       ``startup_removed`` and ``startup_removed_wake`` in every ``signoff
       run``. ``tests/test_wake.py`` reads a recorded run that never starts
       (``tests/cases/wake_stuck``) and finds every cycle stuck.
   * - DR2
     - high
     - Starting the wake bench with every bias node at 0 V turns the PMOS
       mirrors on, so the reference starts without its start-up device.
     - The cycled run starts from the zero-current state by ``.ic`` on the
       labelled lines, which carry the storage capacitors' top plates. The
       design file states each bottom plate's rail.
     - The same fault run, at all three corners, on the schematic and in the
       sign-off run's fault entries on the extracted netlist.
   * - DR3
     - high
     - Separate bias and OTA currents cannot be measured on the extracted top
       cell, and a voided run is no catch.
     - Wake figures use only the ``vdd`` current, the outputs and the bias lines
       ``nbias``, ``pbias``, ``pcas``, ``nref`` and ``nstart``, labelled in the
       top cell ``ota1``.
     - The fault entries of ``signoff run`` simulate ``wake`` on the extracted
       netlist with the patch and end with figures (``t_wake_us`` of 2.5 µs,
       2 to 4 stuck cycles) and no voided run, as do the clean runs.
   * - DR4
     - high
     - Plain NMOS cascodes reach only 54.6 dB and 25.7 MHz at ss_1v08_125c.
     - Gain-boosted NMOS cascodes, with a MOS capacitor on each booster output
       against its peaking at the fast corner. ``core_ac`` prints
       ``pm_light_deg``, and ``core_op`` prints the folding-node pole.
     - ``signoff sim signoff/ota1.toml core_ac --schematic``: 67.8 dB and
       39.4 MHz at ss_1v08_125c at the first booster current. ``core_fold
       --schematic``: signal-path pole 168 MHz there, 4.3 times ``ft``.
       Extracted (RC): the ``core_gain`` and ``core_ft`` stretch rows in every
       ``signoff run``, and ``core_fold`` at 113 MHz for ``foldp``, 2.92 times
       ``ft``, 3% under the bound at the doubled booster current (107 MHz and
       2.94 times before), listed in the design notes of ota1. On the
       extracted top cell the ``ac`` bench holds the locked ``gain`` and
       ``ft`` rows at the three corners and under 30 samples: 68.1 dB and
       39.2 MHz at ss_1v08_125c, and ``pm_light_deg`` of 25.4° at its
       lowest, ff_1v32_m40c (the sign-off run of ``.ci/run`` at e9e839e). The ``integrator`` bench counts the
       boosters in the settling budget, and their recovery after a large step
       set the booster current (design notes of ota1).
   * - DR5
     - high
     - A switched-capacitor CMFB and storage capacitors leave the 2 µs wake
       row without a budget.
     - Continuous-time CMFB (a differential-difference pair). Storage
       capacitors of 0.075 to 0.15 pF, under 0.5 pF a µA of their branch
       (design notes of the bias generator).
     - ``core_power``: the core's common mode settles to 1% in 222 to 303 ns
       from a discharged state on the schematic, with a hand estimate of 216 ns
       at tt against 252 ns (design notes of ota1, at 5a65a00). The ``wake``
       and ``wake_mismatch`` rows in every ``signoff run``: 0.66 to 1.11 µs at
       the corners and 0.88 to 0.93 µs over 20 samples on the extracted top
       cell (the sign-off run of ``.ci/run`` at 5a65a00).
   * - DR6
     - high
     - The benches' CPU time had no budget.
     - Each stage of ``make test`` prints its elapsed time, and the design notes
       keep the CPU seconds per simulated µs.
     - ``.ci/run`` prints every stage's time. ``core_power`` on the
       RC-extracted netlist: about 3.0 CPU seconds per µs at 1 ns steps.
       ``wake`` on the extracted top cell with steps of up to 20 ns: 0.96 CPU
       seconds per µs at the first sizes. ``integrator``: 6.8 CPU seconds
       per µs at steps of up to 2 ns, ``ac`` 4.1 CPU seconds a run, and
       ``swing`` 103 CPU seconds for its 15 runs (design notes of ota1).
       ``.ci/run`` on two cores took 1640 s at 325642e.
   * - DR7
     - medium
     - With a switched-capacitor CMFB, ``.op`` puts the outputs near ``vdd`` and
       ``ac`` reads gain in triode.
     - Continuous-time CMFB. ``core_ac`` prints its output common mode.
     - ``core_power`` settles to the ``.op`` common mode of ``core_ac`` within
       0.1 mV at all three corners. On the extracted top cell the ``ac``
       bench's output common mode lies 0.8 mV from the ``integrator``
       bench's at tt (the sign-off run of ``.ci/run`` at e9e839e), and ``easystart-sizer agreement``, which
       ``make test`` runs after every sign-off run, fails beyond 10 mV.
   * - DR8
     - medium
     - Mid-rail transmission gates at ss, -40 °C and 1.08 V are too slow for
       the settling row.
     - Inputs at ``vcmi`` of 0.3 V, so the switches are NMOS. The sizer
       counts the switch fingers from the tables so that the pair in series
       stays under ``0.2/gm`` at tt, ss_1v08_125c and ss_1v08_m40c (5 fingers
       of 2 µm). ``settle_ns`` runs from the start of the half period, with
       the 3 ns gaps inside it.
     - The ``settle`` row on the extracted top cell in every ``signoff run``:
       87.0 to 89.6 ns at the three corners (the sign-off run of ``.ci/run`` at e9e839e). The slow-cold crossing,
       run once outside CI (``signoff sim signoff/ota1.toml integrator
       --corner ss_1v08_125c --at temp=-40 --samples 0`` at e9e839e):
       98.1 ns against the row's 100 ns.
   * - DR9
     - medium
     - A self-biased reference with poly resistors rises 1.42 times at hot
       best-case passives, a crossing that the locked corners never pair.
     - A threshold-referenced bias current, flat over temperature (the sense
       device near its zero-temperature-coefficient point across rppd).
     - ``make study-bias``: at tt the reference moves by +3% and -4% between
       -40 and 125 °C, and the whole block draws 45.5 µA at its worst, ss with
       best-case resistors at 1.08 V and 125 °C (design notes of the bias
       generator). The ``integrator`` and ``ac`` benches at the crossings come
       with those benches and the crossing study, listed.
   * - DR10
     - medium
     - A PMOS pair at ``vdd/2`` has 15 mV of tail headroom at ss, -40 °C and
       1.08 V.
     - Inputs at ``vcmi`` of 0.3 V. The default table set holds ss at -40 °C
       and the other crossing corners, and so does the set that CI builds for
       the sizer. ``easystart-sizer size`` checks ``vds - vdsat`` of every
       active device at ss, 1.08 V, -40 °C and 125 °C, with the outputs at
       ``vcm`` and 25 mV to either side, and fails with the device's name.
     - ``signoff sim signoff/ota1.toml core_op --schematic --corner ss_1v08_125c
       --at temp=-40``: every margin positive, tail 199 mV, smallest 65 mV.
       ``make compare`` holds the sizer's margins against that operating point
       within 20 mV (11 mV at most). ``tests/test_sizing.py``: a device just
       past the margin, two misses in both orders, a case whose operating point
       fails. Grid part:
       ``tests/test_tables.py::test_default_set_holds_every_corner_and_crossing``.
   * - DR11
     - medium
     - A 50 mV ``vds`` grid misses ``gm/gds`` by up to 22% where the 1.08 V
       stack sits.
     - ``vds`` in 10 mV steps up to 0.4 V and 50 mV above.
     - ``tests/test_tables.py::test_default_grid_steps`` checks the steps.
       ``tests/test_lookup.py::test_table_against_operating_point`` compares
       the tables with ngspice at ``vds`` of 0.175 V at ss_125c for both
       devices, within 2% (0.15% at most in the run of the gm/ID notes).
   * - DR12
     - medium
     - Narrow fingers carry less current density, so mixed finger widths
       upset mirror ratios.
     - Every table-sized device is drawn in 2 µm fingers, and only switches
       and the start-up device are narrower.
     - ``tests/test_render.py`` checks the finger width of every active device.
       ``core_op`` at tt: NMOS mirrors 0.98 to 1.00. PMOS mirrors 0.83 to 0.87,
       because the header drops 7.5 mV in front of them and not in front of the
       bench's diode. The sizer counts that drop when it sizes a PMOS mirror. ``tests/test_lookup.py::test_device_of_2um_fingers``
       compares devices of 3, 8 and 24 fingers of 2 µm with the tables,
       within 2%.

Views rebuilt from the design file
----------------------------------

The sizes, netlists, Magic scripts and benches are generated and committed.
Every ``signoff run signoff/ota1.toml`` in ``make test`` (and so in
``.ci/run``) compares them with a fresh copy that ``make gen`` writes from
``design/ota1.toml`` and the gm/ID tables into ``build/gen/``, through the four
``[[rebuilt]]`` entries of ``signoff/ota1.toml``. A choice changed in the design
file without ``make views`` fails that check.

Second review
-------------

A second reading of the plan and the specification found five more cases. The
shortest simulation that shows a case was run where its part exists.

.. list-table:: Second review
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - failing case
     - state
   * - 1
     - After a normal off time the storage plates are only partly discharged.
       The reference can then restart at a few nA, above the start-up trip
       point, and take more than 2 µs, while the bench tests only full and empty
       plates.
     - Met. The ``wake`` bench presets the labelled lines and plates to five
       partial charges (0.5 to 0.9 of the way to live), which bracket the
       start-up device's trip point near 0.65 at tt. Project row
       ``wake_partial``: 0.52 to 0.96 µs on the extracted top cell.
   * - 2
     - The wake figure checks only total current and common mode, so a cascode
       line still charging can pass.
     - Met. ``t_wake_us`` also waits for every labelled line to stay within
       ``wake_band`` times n·kT/q, the error that moves a weak-inversion
       device's current by 1% (``tests/test_wake.py`` holds a case where a
       late line sets the time).
   * - 3
     - The supply ramp comes after live cycles, so charge left on the plates
       starts the reference, and a dead first power-up can pass.
     - Met. The ``ramp`` bench powers up from empty capacitors with ``en``
       following ``vdd``, in 10 ns and in 100 µs. Project row ``startup_ramp``:
       not stuck at any corner. With the start-up device removed
       (``signoff sim signoff/ota1.toml ramp --schematic`` on a patched copy)
       the 10 ns ramp stays stuck at all three corners, and at ff_1v32_m40c
       the 100 µs ramp too.
   * - 4
     - Two integration steps of one sign leave the outputs 0.2 V from ``vcm`` a
       side, where the CMFB pair and the cascodes run out of range.
     - Held, unmet. The modulator model puts the first
       integrator's outputs 0.195 V from ``vcm`` a side (``make
       study-modulator``). On the extracted core ``core_swing`` shows 29.2 dB at
       ss_1v08_125c and 33.5 dB at ss, 1.08 V and -40 °C with the outputs 0.4 V
       apart, and the common mode lies between 80 mV below and 142 mV above
       ``vcm`` (the sign-off run of ``make signoff`` at ac35d4c). Project rows
       ``core_gain_swing_*`` and ``core_cm_swing_*``, at the corners and at the
       crossings, pending as unmet rows, with three schematic attempts
       recorded in ``study/swing/``. An ideal common-mode loop on a common-gate-boosted
       stage reaches 60.8 dB at 125 °C, so the CMFB sensor is what is left to
       redesign.
   * - 5
     - Open-loop ``ac`` and ``wake`` benches saturate under offset, so the
       mismatch rows measure a saturated stage.
     - Met. The core benches and the ``ac`` bench of the top cell hold the
       outputs with a DC servo, so each of the 30 samples of ``gain_mismatch``
       and ``ft_mismatch`` is read at its own balanced operating point
       (71.2 and 74.5 dB and 54.9 and 61.5 MHz, the sign-off run of ``.ci/run`` at e9e839e). The ``wake`` and ``ramp`` benches
       find each sample's offset with a servo in a first operating point and
       apply it as a fixed source. The integrator bench needs none, because
       ``ci`` closes the loop.

Review of the output range and the printed list
-----------------------------------------------

A reading of main at d605055 found four cases in which the block could miss
what the integrator needs while no printed row showed it. Two of them are
cases of the plan's own review of the range and common-mode repairs (R7 and
R8). Each now has a row, and every row that is not met stands on
``signoff/pending`` with its figure.

.. list-table:: Review at d605055
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - failing case
     - state
   * - 1 (R7)
     - The swing rows ran on the core with ideal bias lines. On the extracted
       ``ota1`` with its own bias generator the ``ac`` and ``integrator``
       benches read the common mode 31 to 36 mV above ``vcm`` with balanced
       outputs, and no row saw it.
     - Held, unmet. The ``swing`` bench runs the ``ac`` bench's circuit with
       the outputs balanced and 0.4 V apart either way. Project rows
       ``cm_balanced``, ``gain_swing_*`` and ``cm_swing_*``, at the corners
       and on the core's grid of crossings, in every ``signoff run``: the
       common mode 31.3 to 35.9 mV above ``vcm`` when balanced, 102 to
       170 mV above it and 34.4 to 58.1 dB with the outputs apart (the
       sign-off run of ``make signoff`` at ac35d4c, design notes of ota1).
       ``easystart-sizer agreement`` holds the balanced figures against the
       ``ac`` and ``integrator`` benches at tt.
   * - 2
     - ``settle`` ran at the corners only. With a seed of the review's own,
       five of 20 samples at tt took longer than 100 ns.
     - Held, unmet. Project row ``settle_mismatch`` on the 20 samples that
       ``i_active_mismatch`` runs: 60.3 to 125.2 ns, six samples over
       100 ns (the same run). The review's seed is rerun in the design
       notes of ota1 (Settling under mismatch).
   * - 3 (R8)
     - The missed stretch rows ``gain_stretch`` and ``settle_fine`` stood only
       in the design notes, because a stretch row gates nothing.
     - Held, unmet. Binding project rows ``gain_stretch_binding`` and
       ``settle_fine_binding`` on the same figures and limits, listed on
       ``signoff/pending``: 68.1 dB at ss_1v08_125c and 129.9 to 133.8 ns.
   * - 4
     - The core's eight swing rows stood out of reach, yet their three
       attempts went through neither the sizer nor the layout, and the
       attempts named the missing part, a CMFB that stays linear over the
       range.
     - The rows no longer carry ``out_of_reach``. They stand on
       ``signoff/pending`` as unmet rows with their figures until the core
       redesign has tried that CMFB through the sizer and the layout.
   * - 5
     - At ss, 1.08 V and -40 °C each NMOS booster held its folding node at
       its own ``vgs``, so the low output's cascode had no ``vds`` at the
       range's ends, and no check of the sizer saw it.
     - The sizer solves both range ends at both headroom corners and, with
       ``range_check = "stop"``, stops on a device under the margin there.
       ``tests/test_sizing.py`` holds a case just past the margin and both
       ends in both orders. The signed-off core still runs with ``"report"``
       and lists its shortfalls. Attempt 5 (``make study-cmfb5``,
       ``study/cmfb/attempt_5.txt``) passes with ``"stop"``, and on its
       schematic the crossing grid of ``core_swing`` reads 61.3 dB and
       -4.8 to +0.6 mV at worst. Attempt 8 (``study/cmfb/attempt_8.txt``)
       passes with ``"stop"`` too, and on its extraction the top cell's
       ``swing`` bench reads 60.08 dB and -9.8 mV at worst over the crossing
       grid, and ``core_swing`` reads -13.0 mV and 59.69 dB at worst, so
       the core's gain at the range's ends misses by up to 0.31 dB.
   * - 6
     - With all the PMOS current steered, the cascodes' share is a small
       difference of the sinks' and the pair's currents, and a bias generator
       a few percent off left some mismatch samples with almost none, so the
       common mode ran to 0.41 V and steps took up to 330 ns.
     - Attempt 5 gives each cascode about a quarter of the sink's current:
       ``settle_mismatch`` reads 63.7 to 88.1 ns and the common mode 0.593 to
       0.615 V over 20 samples on the schematic. On its extraction the
       common-mode loop rings for about 400 ns after the integrator bench lets
       go of its starting hold, and the row reads up to 600 ns, so the
       signed-off core keeps the row pending (``signoff/pending``).
       Attempt 7 (``make study-cmfb7``, ``study/cmfb/attempt_7.txt``)
       biases ``cmc`` from a replica of one folding node, so the common mode
       follows the sinks less the pair in every sample (0.597 to 0.622 V
       over 20 samples on the schematic). The sample with the least supply
       current still settles in 109.7 ns there, and the extraction reads
       112.7 to 147.6 ns. Attempt 8 (``make study-cmfb8``,
       ``study/cmfb/attempt_8.txt``), with wide supply tracks and shorter
       booster mirrors, reads 87.8 to 132.1 ns over the same 20 samples on
       its extraction, 10 of them over 100 ns, so the row stays pending.

Review of the common-mode loop requirements
-------------------------------------------

After attempt 5 the plan's section on the common-mode loop was rewritten, and
its own reading of that change found five cases (R11 to R15), three of them in
the benches rather than the circuit.

.. list-table:: Review of the common-mode loop requirements
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - failing case
     - state
   * - R11
     - The ``integrator`` bench lets go of its ``.ic`` hold at t = 0 and
       steps at 250 ns without checking that the common mode has settled.
       On attempt 5's extraction it rose to 1.12 V after the release and was
       still ringing at 0.75 V when the step started, and nothing measured
       how fast the loop pulls the common mode back.
     - Held. A step whose common mode moves by more than 1 mV in the 50 ns
       before it gives no settling figure, and the project rows
       ``integrator_start`` and ``integrator_start_mismatch`` hold that
       change at the three corners and over 20 samples (``tests/test_integrator.py``
       reads a recorded run that still moves and one just inside). Each
       held step starts from outputs preset to the common mode that the block
       holds there, with the summing nodes at ``vcmi``. The
       ``recovery`` bench pushes both outputs by about 0.1 V and the rows
       ``cm_recovery`` and ``cm_recovery_mismatch`` hold the return to
       68 ns. The signed-off block misses them (71.1 to 102.5 ns at the
       corners, up to 156.7 ns over the samples) and they stand on
       ``signoff/pending``. Design notes of ota1, Start of the held steps and
       Common-mode recovery.
   * - R12
     - The requirements left out wake. Attempt 5's extraction woke in
       2.12 µs at tt, 2.30 µs at ss_1v08_125c and up to 2.38 µs under
       mismatch, and ``startup_ramp`` gave no value at ff_1v32_m40c.
     - Covered by rows that already run on every candidate's extraction:
       ``wake``, ``wake_mismatch``, ``wake_partial`` and ``startup_ramp``,
       each of which fails on a missing value. Attempt 5 failed ``wake`` and
       ``wake_mismatch`` there and gave no ``startup_ramp`` value at
       ff_1v32_m40c (``make study-cmfb5`` at 4ec9cbe).
   * - R13
     - Attempt 5's extracted ``integrator`` bench took about 66 CPU s per
       simulated µs against 8.4 for the signed-off block, which would put
       CI near two hours on two cores.
     - Partly held. The sign-off configuration sets KLU for every bench.
       ``make solver`` reruns the ``integrator`` deck at tt with the default
       solver in every ``make test`` and holds each figure and waveform
       within the precision the notes print them at (``tests/test_solver.py``
       holds a case just past each tolerance). On the signed-off block KLU
       took 29.1 CPU s on that deck against 67.4 s. The ``ac``, ``wake``, ``ramp``,
       ``swing``, ``core_ac`` and ``core_swing`` decks stall under KLU on some
       extractions and keep Sparse 1.3 on their own ``.options`` line, so they
       do not run with KLU.
       The stage times are in the design notes (Simulation budget).
   * - R14
     - The requirements bound only the top cell, while the core's swing rows
       stay binding. Attempt 5's extraction met the top cell's swing rows,
       read -142.6 mV on ``core_cm_swing_low`` at ff_1v32_m40c and gave no
       value at ss, 1.32 V, -40 °C.
     - Covered by the ``core_swing`` rows that already run on every
       candidate's extraction, at the corners and on the crossing grid, each
       failing on a missing value. The core benches draw their line diodes in
       the design file's fingers since 4ec9cbe.
   * - R15
     - The bias generator draws 1.24 times its typical current at ss with
       best-case resistors, 1.08 V and 125 °C, so attempt 5's currents
       would come to 58 to 66 µA there, and no run read ``i_active`` at that
       crossing.
     - Held. ``make study-hot`` runs the ``integrator`` bench on the
       extracted top there, at the corner and over 20 samples: 47.6 µA and at
       most 50.9 µA on the signed-off block, 1.238 times its typical
       current. The design notes (Current at the hot crossing) turn that
       into a bound of 44.8 µA on a redesign's extracted typical total, and
       ``i_active_mismatch`` holds the spread at tt.

Found in use
------------

.. list-table:: Faults found after sign-off
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - failing case
     - state
   * - U1
     - Held steps started with the summing nodes 0.13 V above ``vcmi``, which
       hid a 105 ns ``settle`` at tt.
     - Held. Steps start where the clocked integrator holds them, and the
       core's two sides are mirror images: 83.6 ns.
