ota1: first-integrator OTA
==========================

ota1 drives the first integrator of a second-order incremental modulator. It is
powered down between conversions, so its core must reach its operating point
quickly when ``en`` rises and draw almost nothing while ``en`` is low. This note
covers the core cell, ``ota1_core``, from its first sizes to its extracted
sign-off, and the top cell ``ota1``, which joins the core with its bias
generator ``bias_gen`` (design notes of the bias generator) and is woken from
power-down on every conversion.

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
and mirrored into a second finger held at ``|vds|`` of 0.3 V. fT is ``gm`` over
2π times the gate capacitance, ``cgg`` plus the overlap capacitance that the
kit's model reports apart from it (``cgsol``, ``cgdol``). Without the overlaps
it read 16 to 68% higher.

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
     - 307
   * - PMOS sources
     - 1
     - 0.75
     - 16.5
     - 13.3
     - 104
     - 137
   * - folding sinks
     - 1
     - 1.75
     - 18.6
     - 13.9
     - 24
     - 440
   * - NMOS cascodes
     - 0.5
     - 2.05
     - 20.8
     - 15.9
     - 19
     - 1115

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

The schematic meets 60 dB and 36 MHz at ss_1v08_125c. The phase margin with
``cl`` alone is low (24 to 37°) because the sampling-phase load is only 40 fF.
That figure is recorded, not a row, and the settling bench of the top cell will
show whether it matters in the sampling phase.

Folding-node pole (DR4)
~~~~~~~~~~~~~~~~~~~~~~~

The folding-node pole is the cascode's source conductance (``gm`` plus
``gmb``) over the capacitance at ``foldn``. ``core_op`` estimates it from the
operating point. Its first version summed the devices' ``cdd``, ``css`` and
``cgg`` and read 357 MHz at tt. The kit's PSP model reports overlap capacitance
apart from these (``cgdol``, ``cgsol``). ``make study`` also reads the drain
capacitance of one sink finger at 0.3 V with its gate held. At tt ``cdd`` plus
``cjd`` gives 0.73 fF, an AC run reads 1.94 fF, and ``cdd`` plus ``cjd`` plus
``cgdol`` gives 1.94 fF, with the same agreement at the other two corners.
``core_op`` now adds the overlaps and ``gmb``.

``core_fold`` reads the pole directly. It holds both outputs at ``vdd/2`` and
injects a small AC current at ``foldn`` (and, in a second instance, at
``foldp``). It prints two frequencies for each side. The node pole is where the
phase of the node voltage per injected ampere reaches -45°. The signal-path
figure is where the cascode's share of the injected current, read in the
output's holding source, falls 3 dB below its value at 1 kHz.

.. list-table:: Folding-node pole of ``foldn`` on the schematic (``signoff sim signoff/ota1.toml core_op --schematic`` and ``core_fold --schematic``)
   :header-rows: 1

   * - corner
     - ``core_op`` estimate (MHz)
     - ``core_fold`` node pole (MHz)
     - ``core_fold`` signal path (MHz)
     - ``ft`` of ``core_ac`` (MHz)
   * - tt_1v20_27c
     - 290
     - 304
     - 215
     - 55.1
   * - ss_1v08_125c
     - 235
     - 249
     - 174
     - 38.3
   * - ff_1v32_m40c
     - 329
     - 342
     - 243
     - 76.0

The estimate lies 4 to 6% below the node pole that the AC run reads, inside
the 20% that we hold it to. The signal path rolls off earlier, at 0.70 to 0.71
times the node pole at each corner, so we hold the lower, signal-path figure to
DR4's three times ``ft``. On the schematic it is 4.5 times ``ft`` at
ss_1v08_125c.

The extracted netlist is less comfortable. ``signoff sim signoff/ota1.toml
core_fold`` (extracted, "rc") reads a signal-path figure of 106 MHz for
``foldn`` and 129 MHz for ``foldp`` at ss_1v08_125c, 3.0 and 3.6 times the
extracted ``ft`` of 35.4 MHz. The node poles there are 151 and 190 MHz. The two
sides differ because ``foldn`` carries 58.5 fF of wiring capacitance in the
extracted netlist and ``foldp`` 28.4 fF (the sum of the capacitors on each
net's pieces in ``build/signoff/ota1/netlists/ota1_core.spice``). ``foldn`` sits
at DR4's bound, so the next layout must shorten its tracks and balance the two
sides.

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

Common mode after power-up (DR5, DR7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_power`` starts with every node discharged and raises ``en`` at 1 µs
(``signoff sim signoff/ota1.toml core_power --schematic``). The output common mode
settles to 1% in 231 ns at tt, 277 ns at ss_1v08_125c and 203 ns at ff_1v32_m40c,
and its final value (0.609, 0.538 and 0.679 V) equals the ``.op`` value of
``core_ac`` to 0.1 mV at each corner.

The CMFB loop does not set this time. Its transconductance per side is::

    G = 2 · gm_o·gm_r / (gm_o + gm_r) · gm_s / gm_d

where the first factor is one half of the differential-difference pair
(``mncmoa`` against ``mncmra``) and the second is the ratio of a steered source
(``mpcmn``) to the CMFB diode (``mpcmdiode``). With the values that ``core_op``
prints at tt (17.6, 15.6, 50.2 and 25.9 µS) G is 32.0 µS. Into ``cl`` plus ``ci``
in series with ``cs``, 407 fF a side, that is a time constant of 12.7 ns, and 1%
takes 4.6 of them, 58 ns.

The time is set by the bench's ``pbias`` line. When the header raises
``vddi``, the gate capacitance of the PMOS devices on ``pbias`` kicks the line
up by 152 mV (``core_power`` prints ``pbias_kick_mv``), and the bench's
one-finger diode pulls it back. ``core_op`` gives the line's capacitance as
496 fF (gate capacitance with overlaps of the tail, both sources, both booster
loads and the diode) and the diode's conductance as 12.5 µS, a time constant
of 39.7 ns. A ``pbias`` error of δv moves each output's current by
(``gm_src`` + ``gm_tail``/2)·δv, that is 186 µS·δv, and the CMFB turns that
current into a common-mode error of 1/G. The common mode is within 1%
(6.1 mV) once δv is below 6.1 mV · 32.0 / 186 = 1.05 mV, which takes
39.7 ns · ln(152 / 1.05) = 198 ns. The simulation reads 231 ns, 17% longer.
The estimate takes one figure from the same run, the size of the kick, and
depends on it only through the logarithm.

The bias generator therefore has to bring ``pbias`` back quickly after the
header switches. In ``bias_gen`` the line is held by the reference's own PMOS
diode with only 75 fF of storage, and the wake bench below shows the whole
block settled to 1% in under 1.1 µs.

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

As a check at tt, the sink's margin of 144 mV equals the folding node's 272 mV less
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
about 14% off the current. The bias generator keeps this balance, because its
own header drops 4.6 mV at tt, so the core's PMOS sources run close to the
currents with which the core was signed off.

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

Every cell is extracted with resistance and capacitance (``parasitics = "rc"``
in ``signoff/ota1.toml``). ``signoff run signoff/ota1.toml`` on 2026-12-22 with
that setting passed ``drc``, ``lvs``, ``pex`` and ``rebuilt`` on ``ota1_core``
and ended SIGNOFF OPEN, every failure being on the pending list. The extracted
netlist carries 547 fF of wiring capacitance and 1065 resistors. The
``core_ac`` bench of that run gave:

.. list-table:: ``core_ac`` on the extracted netlist, RC extraction (``signoff run``)
   :header-rows: 1

   * - corner
     - gain (dB)
     - ft (MHz)
     - phase margin (°)
     - phase margin, ``cl`` alone (°)
     - output common mode (V)
   * - tt_1v20_27c
     - 73.5
     - 50.5
     - 69.8
     - 34.8
     - 0.607
   * - ss_1v08_125c
     - 68.5
     - 35.4
     - 72.8
     - 39.8
     - 0.535
   * - ff_1v32_m40c
     - 76.0
     - 68.6
     - 65.9
     - 30.0
     - 0.677

The stretch rows ``core_gain`` (60 dB) and ``core_ft`` (30 MHz) are met at every
corner. The earlier run with capacitance alone gave 68.6 dB and 35.8 MHz at
ss_1v08_125c, so the wiring resistance costs about 1% of ``ft``, and extraction
as a whole about 8% against the schematic.

For the simulation budget (DR6), ``core_power`` on the RC-extracted netlist at
tt simulates 6 µs with 1 ns steps. The whole ``signoff sim`` command took 33 s
of user time, about 5.5 CPU seconds per simulated µs
(``/usr/bin/time -v signoff sim signoff/ota1.toml core_power --corner tt_1v20_27c``).
With capacitance alone it had taken 2.4 CPU seconds per µs, so the resistors
more than double the cost of a transient. Its common mode settles to 1% in
324 ns there, against 231 ns on the schematic. The extracted ``pbias`` net
carries 69 fF of wiring, which lengthens the recovery described above.

Top cell
--------

``ota1`` holds ``bias_gen`` and ``ota1_core`` side by side, the generator on
the left. The nets that they share (``vdd``, ``vss``, ``en``, ``nbias``,
``pbias``, ``pcas``) leave each cell on its Metal3 tracks and cross on Metal5.
The bias lines and the reference's two inner lines (``nref``, ``nstart``) are
nets of the top cell and are labelled there, so the benches can probe and
initialise them on the extracted netlist and under a layout fault. ``vcmi``
connects to nothing inside the block. It is a pin on a Metal3 stub for the
integrator's switches, and LVS accepts it. ``layout/ota1.tcl`` draws the two
subcells again from their own scripts and places them, and ``make layout``
writes ``build/gds/ota1.gds``. The cell is 18,820 µm².

.. list-table:: Ports of ``ota1``
   :header-rows: 1

   * - port
     - type
     - description
   * - ``vdd``
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - ``vss``
     - ground
     - the one substrate ground
   * - ``en``
     - input
     - high while a conversion runs, low powers the block down
   * - ``inp``, ``inn``
     - input
     - OTA inputs, the integrator summing nodes, at ``vcmi``
   * - ``outp``, ``outn``
     - output
     - OTA outputs
   * - ``vcm``
     - input
     - output common-mode reference, ``vdd/2``
   * - ``vcmi``
     - input
     - input common-mode reference, about 0.3 V, passed through

``signoff run signoff/ota1.toml`` (the run of 2026-12-22 described below)
passed ``drc``, ``lvs`` and ``pex`` on all three cells. With RC extraction the
extracted wiring is 296 fF in ``bias_gen``, 547 fF in ``ota1_core`` and 862 fF
in ``ota1``.

Wake-up
~~~~~~~

The ``wake`` bench holds two runs in one deck. The reference run starts with
``en`` high, and a current source in the bench pulls 2 µA out of ``pbias`` for
100 ns to kick the reference live whether or not it has a start-up device. Its
supply current, output common mode and bias lines, averaged over the last
0.2 µs of 4 µs, are the expected values. The cycled run starts from the true
zero-current state, set by ``.ic`` on the labelled lines (``pbias`` and
``pcas`` at ``vdd``, ``nbias``, ``nref`` and ``nstart`` at ``vss``). The
storage capacitors' top plates are on these lines and their bottom plates on
the rails, so this empties them too. ``en`` is high for 2.5 µs, low for
0.2 µs, high for 2.5 µs, low for 20 µs and high for 2.5 µs. Then ``vdd`` drops
to 0 for 1 µs and ramps back in 1 µs with ``en`` following it, and a last
2.5 µs on time follows. Five more runs start with ``en`` high and the lines
preset part of the way from their zero-current values to their live ones
(fractions 0.5 to 0.9), for the project row ``wake_partial`` (second review,
case 1). At tt the live lines sit at ``pbias`` 0.78 V and ``nstart`` 0.73 V, so
with a threshold of about 0.45 V the start-up device turns off near a fraction
of 0.65 (a hand estimate), and the set brackets that trip point.

The inputs sit at ``vcmi`` plus the sample's offset, found in a first
operating point by a DC servo and then held fixed (second review, case 5).
The differential output has no restoring force in open loop, so after a
power-down it would stay wherever the discharge left it, and under mismatch
that moved the common mode by up to 59 mV in a first version of the bench on
the schematic.
A differential feedback of 0.1 in the bench holds it near zero and leaves the
common-mode loop alone.

``python3 -m easystart_sizer.wake`` reads the recorded runs. An on time
starts at the first sample with ``en`` and ``vdd`` both within 0.1% of the
supply (at most 10 ns after the start of an ``en`` edge, or the end of the
ramp). ``t_wake_us`` is the longest time from that start until the supply
current and output common mode stay within ``wake_band`` (1%) of the reference
run and every labelled line stays within ``wake_band`` times n·kT/q (n of 1.3),
the line error that moves a weak-inversion device's current by 1% (second
review, case 2). That is 0.34 mV at 27 °C. A cycle whose current at the end of
its on time, averaged over 0.2 µs, is below 10% of the reference is stuck. A
cycle still out of band at the end of its on time reads as the whole on time,
which is longer than the 2 µs limit, and the script refuses on times shorter
than 2.1 µs.

.. list-table:: ``wake`` on the extracted ``ota1`` (``signoff run``)
   :header-rows: 1

   * - corner
     - ``t_wake_us``
     - worst cycle
     - ``stuck_cycles``
     - ``t_wake_partial_us``
     - reference current (µA)
     - reference common mode (V)
   * - tt_1v20_27c
     - 0.838
     - first, from zero current
     - 0
     - 0.695
     - 36.08
     - 0.632
   * - ss_1v08_125c
     - 1.072
     - first
     - 0
     - 0.935
     - 33.33
     - 0.580
   * - ff_1v32_m40c
     - 0.615
     - first
     - 0
     - 0.518
     - 38.73
     - 0.689

Under mismatch (20 samples at tt) ``t_wake_us`` lies between 0.811 and
0.886 µs and no cycle is stuck. The wake from the zero-current state is the
slowest cycle at every corner. On the schematic the same bench gave 0.651,
0.752 and 0.462 µs (``signoff sim signoff/ota1.toml wake --schematic``), so
extraction adds about 30%.

As a second reading of the same waveform, the bench also finds the first
cycle's wake time inside ngspice. It forms each error in units of its band,
takes their largest and measures its last fall through 1 (``t_wake_first_s``).
At tt on the extracted netlist that gives 0.8330 µs against 0.8376 µs from the
script. The script is longer by up to one time step, because it counts from
the first sample back in band rather than the interpolated crossing.

Power-up, power-down and the start-up fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``ramp`` bench powers the block up from empty capacitors (``uic``, every
node at 0 V) with ``en`` following ``vdd``, once in 10 ns and once in 100 µs,
and prints ``stuck`` = 1 if the current 3 µs after either ramp is below 10% of
a kicked reference run (second review, case 3). The current reached the
reference at every corner, so the project row ``startup_ramp`` is met.

The ``off`` bench starts live, lowers ``en`` at 1 µs and averages the supply
current from 38 to 40 µs. On the extracted block it reads 0.41 nA at tt,
against 10 nA.

``tests/faults/startup_removed.patch`` deletes ``mnstart`` from
``netlist/bias_gen.spice`` and ``layout/bias_gen.tcl``. Applied to a copy, the
schematic wake bench (``signoff sim signoff/ota1.toml wake --schematic
--samples 0``) reported 4 stuck cycles at tt, 2 at ss_1v08_125c and 4 at
ff_1v32_m40c, with ``t_wake_us`` at the full 2.5 µs on time and no voided run.
At ss_1v08_125c the first two cycles stay stuck, and leakage at 125 °C lets the
reference restart by itself within the 20 µs off time, so the last two cycles
wake in 1.7 and 1.6 µs (extracted fault run). The two ``[[fault]]`` entries (``spec:startup`` and
``spec:wake``, each rebuilt with ``make layout``) were caught in the sign-off
run with the same counts on the extracted netlist. The five partial runs still
wake without the start-up device, because a line preset halfway or more
already carries enough current for the loop to regenerate.

Simulation budget (DR6)
~~~~~~~~~~~~~~~~~~~~~~~

The wake bench simulates 48.7 µs in all (4 µs of reference, 32.2 µs cycled and
five partial runs of 2.5 µs) with steps of at most 20 ns. On the extracted
netlist at tt ngspice took 46.7 CPU seconds, about 0.96 CPU seconds per
simulated µs. The sign-off run runs it at three corners, 20 mismatch samples
and twice three corners for the fault entries. In the run of 2026-12-22 on two
cores (``taskset -c 0,1 make signoff``) the whole ``signoff run`` took 829 s:
the spec rows 669 s and the fault entries 160 s.

Open items
----------

The second design review found that two integration steps of one sign leave
the outputs 0.2 V from ``vcm`` on each side. ``core_swing`` holds the outputs
0.4 V apart with the servo. In the RC sign-off run the gain falls to 56.4 and
58.2 dB at tt, 50.9 and 50.0 dB at ss_1v08_125c and 62.1 and 62.3 dB at
ff_1v32_m40c (``outn`` high, then ``outp`` high), and the output common mode
moves by up to +52, -38 and +122 mV. The output cascodes leave the saturation region
and the CMFB pair is steered beyond its linear range. The project rows
``core_gain_swing_high`` and ``core_gain_swing_low`` hold this case and are on
the pending list until the output stage and the CMFB sensor are redesigned.
