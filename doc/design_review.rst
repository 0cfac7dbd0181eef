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
     - The ``wake`` bench will hold a reference run kicked into the live state,
       and stuck means below 10% of it.
     - Not built yet: the ``wake`` bench and the ``startup_removed`` fault entry
       come with the bias generator. Listed in ``signoff/pending``.
   * - DR2
     - high
     - Starting the wake bench with every bias node at 0 V turns the PMOS
       mirrors on, so the reference starts without its start-up device.
     - The cycled run will start from the zero-current state by ``.ic`` on the
       labelled lines and plates, and the design file will state each plate's rail.
     - Not built yet: ``bias_gen`` and the ``wake`` bench. Listed.
   * - DR3
     - high
     - Separate bias and OTA currents cannot be measured on the extracted top
       cell, and a voided run is no catch.
     - Wake figures will use only the ``vdd`` current, the outputs and bias lines
       labelled in the top cell. ``ota1_core`` already takes its bias lines as
       ports.
     - Not built yet: the top cell ``ota1``. Listed.
   * - DR4
     - high
     - Plain NMOS cascodes reach only 54.6 dB and 25.7 MHz at ss_1v08_125c.
     - Gain-boosted NMOS cascodes, with a MOS capacitor on each booster output
       against its peaking at the fast corner. ``core_ac`` prints
       ``pm_light_deg``, and ``core_op`` prints the folding-node pole.
     - ``signoff sim signoff/ota1.toml core_ac --schematic``: 68.6 dB and
       38.3 MHz at ss_1v08_125c. ``core_fold --schematic``: signal-path pole
       174 MHz there, 4.5 times ``ft``. Extracted (RC): the ``core_gain`` and
       ``core_ft`` stretch rows in every ``signoff run``, and ``core_fold`` at
       106 MHz for ``foldn``, 3.0 times ``ft``, at the bound. The locked
       ``gain`` and ``ft`` rows come with the top cell.
   * - DR5
     - high
     - A switched-capacitor CMFB and storage capacitors leave the 2 µs wake
       row without a budget.
     - Continuous-time CMFB (a differential-difference pair). Storage
       capacitors are sized with the bias generator.
     - ``core_power``: the core's common mode settles to 1% in 203 to 277 ns
       from a discharged state on the schematic. A hand estimate gives 198 ns
       at tt against 231 ns simulated, and shows that the ``pbias`` line's
       recovery from the header's kick sets the time, not the CMFB (design
       notes of ota1). The ``wake`` rows come with the top cell.
   * - DR6
     - high
     - The benches' CPU time had no budget.
     - Each stage of ``make test`` prints its elapsed time, and the design notes
       keep the CPU seconds per simulated µs.
     - ``.ci/run`` prints every stage's time. ``core_power`` on the
       RC-extracted netlist: about 5.5 CPU seconds per µs, against 2.4 with
       capacitance alone (design notes of ota1).
   * - DR7
     - medium
     - With a switched-capacitor CMFB, ``.op`` puts the outputs near ``vdd`` and
       ``ac`` reads gain in triode.
     - Continuous-time CMFB. ``core_ac`` prints its output common mode.
     - ``core_power`` settles to the ``.op`` common mode of ``core_ac`` within
       0.1 mV at all three corners. The comparison with the integrator bench
       comes with the top cell.
   * - DR8
     - medium
     - Mid-rail transmission gates at ss, -40 °C and 1.08 V are too slow for
       the settling row.
     - Inputs at ``vcmi`` of 0.3 V, so the switches are NMOS.
     - Not built yet: the ``integrator`` bench and its crossing run. Listed.
   * - DR9
     - medium
     - A self-biased reference with poly resistors rises 1.42 times at hot
       best-case passives, a crossing that the locked corners never pair.
     - A bias current designed flat over temperature, checked at the crossings.
     - Not built yet: ``bias_gen`` and the crossing study. Listed.
   * - DR10
     - medium
     - A PMOS pair at ``vdd/2`` has 15 mV of tail headroom at ss, -40 °C and
       1.08 V.
     - Inputs at ``vcmi`` of 0.3 V. The default table set holds ss at -40 °C
       and the other crossing corners, and so does the ci set that CI builds
       for the sizer. The headroom check comes with the sizer.
     - ``signoff sim signoff/ota1.toml core_op --schematic --corner ss_1v08_125c
       --at temp=-40``: every margin positive, tail 199 mV, smallest 61 mV.
       Grid part: ``tests/test_tables.py::test_default_set_holds_every_corner_and_crossing``.
       The unit test of the headroom check comes with the sizer.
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
       ``core_op`` at tt: NMOS mirrors 0.98 to 1.00. PMOS mirrors 0.81 to 0.85,
       because the header drops 9 mV in front of them and not in front of the
       bench's diode. ``tests/test_lookup.py::test_device_of_2um_fingers``
       compares devices of 3, 8 and 24 fingers of 2 µm with the tables,
       within 2%.

Views rebuilt from the design file
----------------------------------

The netlists, Magic scripts and benches are generated and committed. Every
``signoff run signoff/ota1.toml`` in ``make test`` (and so in ``.ci/run``)
compares them with a fresh copy that ``make gen`` writes from
``design/ota1.toml`` into ``build/gen/``, through the three ``[[rebuilt]]``
entries of ``signoff/ota1.toml``. A device changed in the design file without
``make views`` fails that check.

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
     - Not built yet. The ``wake`` bench must preset the labelled plates to
       several partial charges, one just on the live side of the trip point.
       Project row ``wake_partial``, listed.
   * - 2
     - The wake figure checks only total current and common mode, so a cascode
       line still charging can pass.
     - Not built yet. ``t_wake_us`` must also wait for every labelled bias line
       to stay within the voltage that equals 1% of its branch current. Carried
       in the pending reason of ``wake``.
   * - 3
     - The supply ramp comes after live cycles, so charge left on the plates
       starts the reference, and a dead first power-up can pass.
     - Not built yet. A separate ramp run from empty capacitors with ``en``
       following ``vdd``, fast and slow. Start-up must not need an ``en`` edge.
       Project row ``startup_ramp``, listed.
   * - 4
     - Two integration steps of one sign leave the outputs 0.2 V from ``vcm`` a
       side, where the CMFB pair and the cascodes run out of range.
     - Held. ``core_swing`` shows 52.8 dB at ss_1v08_125c with the outputs 0.4 V
       apart, and the common mode moves by up to 125 mV. Project rows
       ``core_gain_swing_high`` and ``core_gain_swing_low``, still open.
   * - 5
     - Open-loop ``ac`` and ``wake`` benches saturate under offset, so the
       mismatch rows measure a saturated stage.
     - The core benches already hold the outputs with a DC servo. The top
       cell's ``ac`` and ``wake`` benches must find each sample's offset with a
       servo and apply it as a fixed source. Carried in the pending reasons of
       the mismatch rows.
