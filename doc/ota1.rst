ota1: first-integrator OTA
==========================

ota1 drives the first integrator of a second-order incremental modulator. It is
powered down between conversions, so its core must reach its operating point
quickly when ``en`` rises and draw almost nothing while ``en`` is low. This note
covers the core cell, ``ota1_core``, from its first sizes to its extracted
sign-off. The bias generator and the top cell come later.

Core
----

``ota1_core`` is a fully differential PMOS-input folded cascode. The input pair
(``mpinp``, ``mpinn``) sits in its own n-well tied to the tail, and its inputs
rest at ``vcmi`` (0.3 V), so the integration-phase switches can be NMOS and the
tail keeps its headroom at 1.08 V. Each folding node feeds an NMOS cascode
(``mncasn``, ``mncasp``) whose gate is driven by a common-source booster
(``mnboostn``, ``mnboostp`` loaded by ``mpboostn``, ``mpboostp``). A MOS capacitor
(``mncompn``, ``mncompp``) on each booster output slows the booster loop, which
otherwise peaked at the fast corner.

The PMOS load of each side is split in two. One source (``mpsrcn``, ``mpsrcp``)
is fixed by ``pbias``, the other (``mpcmn``, ``mpcmp``) is steered by the
common-mode feedback. The feedback is continuous: a differential-difference pair
(``mncmoa``, ``mncmob`` against ``mncmra``, ``mncmrb``) compares the outputs with
``vcm`` and drives the diode ``mpcmdiode`` whose voltage ``cmc`` sets the steered
sources.

Every PMOS source sits on ``vddi``, which the header ``mphdr`` connects to
``vdd`` while ``en`` is high. The NMOS devices draw their current only from
``vddi``, so the header cuts every branch of the core. The only path from
``vdd`` that does not pass through the header is the enable inverter
(``mpinv``, ``mninv1``, ``mninv2``), whose NMOS stack is off while ``en`` is low.

.. list-table:: Ports of ``ota1_core``
   :header-rows: 1

   * - port
     - type
     - description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V, one substrate ground
   * - ``en``
     - input
     - high enables the core
   * - ``inp``, ``inn``
     - input
     - at ``vcmi``; ``inp`` rising raises ``outp``
   * - ``outp``, ``outn``
     - output
     - differential output, common mode at ``vcm``
   * - ``vcm``
     - input
     - output common-mode reference, ``vdd/2``
   * - ``nbias``, ``pbias``, ``pcas``
     - input
     - bias lines: NMOS sinks, PMOS sources and booster loads, PMOS cascodes

First sizes
-----------

The gm/ID tables come in their own issue, so the first sizes were set from a
hand calculation and checked against ngspice operating points of single 2 µm
fingers. ``make study`` runs ``study/finger_op.sp`` at the three corners of the
specification. Each case is a diode-connected finger fed by the design current
and mirrored into a second finger held at ``|vds|`` of 0.3 V.

.. list-table:: One 2 µm finger at its design current (``make study``)
   :header-rows: 1

   * - device
     - L (µm)
     - current a finger (µA)
     - gm/ID tt (1/V)
     - gm/ID ss 125 °C
     - gm/gds tt
     - fT tt (MHz)
   * - input pair
     - 0.5
     - 0.63
     - 20.9
     - 16.6
     - 95
     - 438
   * - PMOS sources
     - 1
     - 0.75
     - 16.5
     - 13.3
     - 104
     - 159
   * - folding sinks
     - 1
     - 1.75
     - 18.6
     - 13.9
     - 24
     - 556
   * - NMOS cascodes
     - 0.5
     - 2.05
     - 20.8
     - 15.9
     - 19
     - 1875

The plan asks for ``ft`` of 36 MHz at ss, 1.08 V and 125 °C into about 0.6 pF,
that is ``gm = 2*pi*ft*C`` of 136 µS a side (thesis equation 4.7). With a tail of
24 fingers at 0.75 µA each, each input device carries about 7.6 µA, and at a
gm/ID of 16.6 that gives 125 µS. The load in the sign-off benches is lighter than
the plan's 0.6 pF (``cl`` plus ``ci`` in series with ``cs`` is 0.41 pF, plus about
0.11 pF of the core's own), so 125 µS is enough. As a hand check, 125 µS into
0.52 pF gives 38 MHz, and the schematic ``core_ac`` bench reads 38.3 MHz at that
corner.

The NMOS cascodes at L 0.5 µm have a ``gm/gds`` of only 16 at ss, which is why
they are gain-boosted (design review DR4). The sinks and sources use L 1 µm so
that their output resistance and matching come first. Every table-sized device
is a whole number of 2 µm fingers, as DR12 requires.

.. list-table:: Device sizes (``design/ota1.toml``)
   :header-rows: 1

   * - device
     - kind
     - L (µm)
     - fingers of 2 µm
   * - ``mptail``
     - PMOS
     - 1
     - 24
   * - ``mpinp``, ``mpinn``
     - PMOS
     - 0.5
     - 12
   * - ``mnsinkn``, ``mnsinkp``
     - NMOS
     - 1
     - 8
   * - ``mncasn``, ``mncasp``
     - NMOS
     - 0.5
     - 3
   * - ``mnboostn``, ``mnboostp``
     - NMOS
     - 4
     - 1
   * - ``mpboostn``, ``mpboostp``
     - PMOS
     - 1
     - 1
   * - ``mncompn``, ``mncompp`` (MOS capacitors)
     - NMOS
     - 3
     - 1
   * - ``mpsrcn``, ``mpsrcp``
     - PMOS
     - 1
     - 5
   * - ``mpcmn``, ``mpcmp``
     - PMOS
     - 1
     - 4
   * - ``mpcasn``, ``mpcasp``
     - PMOS
     - 0.5
     - 3
   * - ``mncmtaila``, ``mncmtailb``
     - NMOS
     - 1
     - 1
   * - ``mncmoa``, ``mncmob``, ``mncmra``, ``mncmrb``
     - NMOS
     - 2
     - 1
   * - ``mpcmdiode``, ``mpcmx``
     - PMOS
     - 1
     - 2
   * - ``mphdr`` (header)
     - PMOS
     - 0.3
     - 8
   * - ``mpinv``
     - PMOS
     - 0.13
     - one finger of 0.5 µm
   * - ``mninv1``, ``mninv2``
     - NMOS
     - 0.5
     - one finger of 0.5 µm each

``easystart-sizer views`` writes ``netlist/ota1_core.spice``,
``layout/ota1_core.tcl`` and the benches from the design file.

Schematic evidence
------------------

The core benches feed the bias lines from kit diodes with ideal currents on a
supply of their own (``vsupb``), so ``i(vsup)`` is the core alone. A DC servo
holds the outputs balanced and opens far below 1 Hz, so gain is read at the
true operating point. The load of each side is ``cl`` to ground and ``ci`` in
series with ``cs``, all ``cap_cmim`` sized from the locked parameters.

Open-loop response
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/ota1.toml core_ac --schematic`` gave:

.. list-table:: ``core_ac`` on the schematic
   :header-rows: 1

   * - corner
     - gain (dB)
     - ft (MHz)
     - phase margin (°)
     - phase margin, ``cl`` alone (°)
     - output common mode (V)
   * - tt_1v20_27c
     - 73.7
     - 55.1
     - 73.8
     - 30.5
     - 0.609
   * - ss_1v08_125c
     - 68.6
     - 38.3
     - 76.2
     - 36.8
     - 0.538
   * - ff_1v32_m40c
     - 76.3
     - 76.0
     - 70.1
     - 24.1
     - 0.679

The schematic meets 60 dB and 36 MHz at ss_1v08_125c. The folding-node pole,
the cascode's ``gm`` over the capacitance at ``foldn``, is printed by ``core_op``
(``signoff sim signoff/ota1.toml core_op --schematic``). It is 357 MHz at tt
(128 µS into 57 fF) and 282 MHz at ss_1v08_125c, 7.4 times ``ft`` there, so it
stays above the three times that DR4 asks. The phase margin with ``cl`` alone is
low (24 to 37°) because the sampling-phase load is only 40 fF. That figure is
recorded, not a row, and the settling bench of the top cell will show whether
it matters in the sampling phase.

The thesis' stage 1 opamp (Sections 4.5 and 5.1.2) is also a PMOS-input folded
cascode, but its NMOS sources are driven as a second input pair and it adds a
slew-enhancing network. Its Table 5.1 gives 76.4 dB, 76.8° and a ``β·ft`` of
20.0 MHz at its slow corner (SS, 1.6 V, 125 °C) for 8.3 µA. Our core spends about
32 µA for an ``ft`` of 38 MHz into a heavier load at 1.08 V, and reaches 68.6 dB
at ss only through gain boosting. At 1.08 V there is no room for the thesis'
stacked complementary input, and a second pair on the NMOS side would have to
sit near ``vss`` with the folding node. Slew enhancement was left out of this
first design, and the settling bench of the top cell will show whether the
100 ns row needs it. The price is a core current about four times the thesis' at a supply
about two thirds of it.

Common mode after power-up (DR7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_power`` starts with every node discharged and raises ``en`` at 1 µs
(``signoff sim signoff/ota1.toml core_power --schematic``). The output common mode
settles to 1% in 231 ns at tt, 277 ns at ss_1v08_125c and 203 ns at ff_1v32_m40c,
and its final value (0.609, 0.538 and 0.679 V) equals the ``.op`` value of
``core_ac`` to 0.1 mV at each corner.

Saturation margins at ss, 1.08 V and -40 °C (DR10)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/ota1.toml core_op --schematic --corner ss_1v08_125c --at temp=-40``
prints ``vds - vdsat`` of every active device. Every margin is positive, and
the core draws 31.1 µA. Both halves of each pair read the same.

.. list-table:: Saturation margins at ss, 1.08 V and -40 °C
   :header-rows: 1

   * - device
     - margin (mV)
   * - ``mncmtaila``, ``mncmtailb``
     - 61
   * - ``mncasn``, ``mncasp``
     - 72
   * - ``mpcmn``, ``mpcmp``
     - 88
   * - ``mpsrcn``, ``mpsrcp``
     - 98
   * - ``mpboostn``, ``mpboostp``
     - 178
   * - ``mptail``
     - 199
   * - ``mpcasn``, ``mpcasp``
     - 232
   * - ``mnsinkn``, ``mnsinkp``
     - 237
   * - ``mncmra``, ``mncmrb``
     - 296
   * - ``mpinp``, ``mpinn``
     - 331
   * - ``mncmoa``, ``mncmob``
     - 339
   * - ``mpcmx``
     - 374
   * - ``mpcmdiode``
     - 393
   * - ``mnboostn``, ``mnboostp``
     - 684
 As a
check at tt, the sink's margin of 144 mV equals the folding node's 272 mV less
the 128 mV ``vdsat`` of a sink finger in ``make study``.

Mirror ratios at tt (DR12)
~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_op`` divides each mirror's current by its fingers times the current of
the bench's one-finger diode.

.. list-table:: Mirror ratios at tt (``core_op --schematic --corner tt_1v20_27c``)
   :header-rows: 1

   * - mirror
     - ratio
   * - ``mnsinkn``, ``mnsinkp``
     - 0.98
   * - ``mncmtaila``, ``mncmtailb``
     - 1.00
   * - ``mptail``
     - 0.84
   * - ``mpboostn``, ``mpboostp``
     - 0.85
   * - ``mpsrcn``, ``mpsrcp``
     - 0.81

The NMOS mirrors agree within 2%. The PMOS mirrors read low because their
sources sit on ``vddi`` while the bench's diode sits on ``vdd``. ``core_op``
prints the header's drop, 9.0 mV at 32 µA, and at a gm/ID of 16.5 that takes
about 14% off the current. In the top cell the bias generator's PMOS diodes must sit behind the
same switched rail, or the header must be widened. This is carried into the
bias generator issue.

Supply current with the core disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_off`` lowers ``en`` at 1 µs and averages ``i(vsup)`` from 38 to 40 µs
(``signoff sim signoff/ota1.toml core_off --schematic``). A plain ``.op`` with
``en`` low found a false solution with ``vdd`` sinking about 0.1 µA, so the
power-down state is reached by a transient. The core draws 0.17 nA at tt,
against the specification's 10 nA for the whole block. It draws 21 nA at
ss_1v08_125c and 0.10 nA at ff_1v32_m40c, where the specification sets no
limit.

The off devices are the header ``mphdr`` (8 fingers of 2 µm, L 0.3 µm) and the
inverter's NMOS stack (two fingers of 0.5 µm, L 0.5 µm, in series). As a hand
check, one header finger with its gate at ``vdd`` and the full supply across it
leaks 12.4 pA at tt (``make study``), so the header leaks about 0.10 nA. The
remaining 0.07 nA are the n-well junctions and gate leakage.

Layout
------

``layout/ota1_core.tcl`` draws every device with the kit's Magic generator
(``sg13g2::sg13_lv_nmos`` and ``sg13_lv_pmos``), each with a gate ring and its
own guard ring. NMOS devices form a row at the bottom and PMOS devices a row at
the top, in the order that ``[layout.ota1_core]`` of the design file gives,
with the two halves of each differential pair placed mirror-wise about the
input pair (PMOS) or the cascodes (NMOS). Every
source, drain, gate and guard ring reaches a Metal3 track of its net in a
channel beside its row through its own Metal2 strap. A net used in both rows is
joined by a Metal4 bridge placed within the span of its tracks. The two sides of
each differential net are kept on tracks far apart, because adjacent ``outp``
and ``outn`` tracks added about 37 fF of coupling in the first layout and cut
``ft`` by 22%. Every port is labelled on Metal3, and ``vss`` is one net that
ties every NMOS guard ring.

``make layout`` runs Magic in batch with the kit's magicrc and writes
``build/gds/ota1_core.gds``. The cell is about 9,800 µm².

Sign-off of the extracted core
------------------------------

``signoff run signoff/ota1.toml`` on 2026-12-22 passed ``drc``, ``lvs`` and ``pex``
on ``ota1_core`` and ended SIGNOFF OPEN, every failure being on the pending
list. The extracted netlist carries 547 fF of wiring capacitance in all. The
``core_ac`` bench of that run gave:

.. list-table:: ``core_ac`` on the extracted netlist (``signoff run``)
   :header-rows: 1

   * - corner
     - gain (dB)
     - ft (MHz)
     - phase margin (°)
     - phase margin, ``cl`` alone (°)
   * - tt_1v20_27c
     - 73.7
     - 51.2
     - 69.7
     - 34.8
   * - ss_1v08_125c
     - 68.6
     - 35.8
     - 72.7
     - 39.8
   * - ff_1v32_m40c
     - 76.3
     - 69.8
     - 65.7
     - 30.0

The stretch rows ``core_gain`` (60 dB) and ``core_ft`` (30 MHz) are met at every
corner. Extraction costs about 7% of ``ft``.

For the simulation budget (DR6), ``core_power`` on the extracted netlist at tt
simulates 6 µs with 1 ns steps. The whole ``signoff sim`` command took 14 s of
user time, about 2.4 CPU seconds per simulated µs
(``/usr/bin/time -v signoff sim signoff/ota1.toml core_power --corner tt_1v20_27c``).
Its common mode settles to 1% in 263 ns there, against 231 ns on the schematic.

Open items
----------

The second design review found that two integration steps of one sign leave
the outputs 0.2 V from ``vcm`` on each side. ``core_swing`` holds the outputs
0.4 V apart with the servo. In the same run the gain falls to 53.6 dB at tt,
52.8 dB at ss_1v08_125c and 61.2 dB at ff_1v32_m40c, and the output common mode
moves by +64, -28 and +125 mV. The output cascodes leave the saturation region
and the CMFB pair is steered beyond its linear range. The project rows
``core_gain_swing_high`` and ``core_gain_swing_low`` hold this case and are on
the pending list until the output stage and the CMFB sensor are redesigned.
