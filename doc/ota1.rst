ota1: first-integrator OTA
==========================

ota1 drives the first integrator of a second-order incremental modulator. It is
powered down between conversions, so its core must reach its operating point
quickly when ``en`` rises and draw almost nothing while ``en`` is low. This note
covers the core cell, ``ota1_core``, from its sizing on the gm/ID tables to its extracted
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
``vddi``, so with the outputs left free the header cuts every branch of the core
from ``vdd``. The only path from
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
     - output common-mode reference, ``vdd/2`` from a low-impedance reference
       (the benches drive it from an ideal source)
   * - ``nbias``, ``pbias``, ``pcas``
     - input
     - bias lines: NMOS sinks, PMOS sources and booster loads, PMOS cascodes

Sizing from the gm/ID tables
----------------------------

The core is sized by ``easystart-sizer size design/ota1.toml``. The design
file holds the designer's choices for each group of devices, and the sizer
turns them into whole 2 µm fingers from the gm/ID tables (gm/ID tables notes).
It writes every device of the block to ``sizes/ota1.toml``, which
``easystart-sizer views`` reads to write the netlists, layout scripts and
benches. The sizes file is committed, and every sign-off run compares it with
one written afresh from the tables (``[[rebuilt]]``), so a design file, a
table or a sizer that no longer gives the committed fingers fails there.

A group is sized in one of these ways.

.. list-table:: How a group is sized
   :header-rows: 1
   :widths: 18 82

   * - key
     - fingers
   * - ``line``
     - A mirror of a bias line. One finger carries the line's current a finger,
       and a PMOS finger behind the header carries less, because its source
       sits the header's drop below the line diode's. The sizer takes that
       drop at the sizing corner from the operating point.
   * - ``mirror``
     - A mirror of a diode group of the cell, at that group's current a finger.
   * - ``gm_id``
     - ``nf = id / (2 µm * id_w)``, with ``id_w`` at the wanted gm/ID at the
       sizing corner and at the device's own ``vds`` and ``vsb``.
   * - ``density_ua_um``
     - The same at a stated current density.
   * - ``drop_mv``
     - A switch that carries ``current_ua`` at ``vgs = vdd`` with at most that
       drop at the sizing corner.
   * - ``cap_ff``
     - A MOS capacitor of at least that gate capacitance at its bias.

Fingers are always rounded up. A branch current is a number in µA or a sum of
other groups' currents, such as ``"sink - pair"``. Since ``vds`` and ``vsb``
come from the operating point, which depends on the fingers, the sizer solves
the operating point, sizes again and stops when the fingers no longer change
(three passes for ota1_core at 5a65a00). Devices narrower than a finger, such
as the enable inverter, are listed with their drawn size under ``fixed``.

The operating point and the predicted figures come from
``src/easystart_sizer/folded.py``. It solves the core as the core benches drive
it: the bias lines from one-finger kit diodes on an unswitched supply, the
inputs at ``vcmi`` and the outputs held by a servo. Node voltages follow from a
fixed-point iteration of table lookups, in which the CMFB sets the steered
sources and the output common mode. The AC figures come from a nodal solve of
the differential half circuit, with each device's conductances and full
capacitance matrix from the tables, into the integrator load (``cl`` plus
``ci`` in series with ``cs``, each a ``cap_cmim`` at the corner's passive
corner). The folding-node poles are read as ``core_fold`` reads them, with the
output held.

.. list-table:: Choices for ota1_core (``design/ota1.toml`` at 5a65a00) and the sizer's fingers
   :header-rows: 1

   * - group
     - devices
     - choice
     - current a device (µA)
     - fingers
   * - header
     - ``mphdr``
     - L 0.35 µm, drop 12 mV
     - 33.9 (the core's supply current)
     - 11
   * - tail
     - ``mptail``
     - ``pbias`` line
     - 15
     - 25
   * - pair
     - ``mpinp``, ``mpinn``
     - L 0.5 µm, gm/ID 16.5
     - tail / 2
     - 12
   * - sink
     - ``mnsinkn``, ``mnsinkp``
     - ``nbias`` line
     - 14
     - 8
   * - cascode
     - ``mncasn``, ``mncasp``
     - L 0.5 µm, gm/ID 17
     - sink - pair
     - 4
   * - booster_load
     - ``mpboostn``, ``mpboostp``
     - ``pbias`` line
     - 1.2
     - 2
   * - booster
     - ``mnboostn``, ``mnboostp``
     - L 4 µm, gm/ID 10
     - booster_load
     - 1
   * - mos_cap
     - ``mncompn``, ``mncompp``
     - L 2 µm, 40 fF
     -
     - 1
   * - source
     - ``mpsrcn``, ``mpsrcp``
     - ``pbias`` line
     - 3
     - 5
   * - steered
     - ``mpcmn``, ``mpcmp``
     - mirror of cmfb_load
     - cascode - source
     - 4
   * - pcascode
     - ``mpcasn``, ``mpcasp``
     - L 0.5 µm, gm/ID 9
     - cascode
     - 2
   * - cmfb_tail
     - ``mncmtaila``, ``mncmtailb``
     - ``nbias`` line
     - 1.75
     - 1
   * - cmfb_pair
     - ``mncmoa``, ``mncmra``, ``mncmob``, ``mncmrb``
     - L 2 µm, gm/ID 13
     - cmfb_tail / 2
     - 1
   * - cmfb_load
     - ``mpcmdiode``, ``mpcmx``
     - L 1 µm, gm/ID 12
     - cmfb_tail
     - 2

The sizing corner is ss_1v08_125c, where ``ft`` and gain are least, and the
sizer fails if a predicted corner gives a lower ``ft`` or gain than the sizing
corner. The lines are those of the bias generator's diodes: ``nbias`` at
1.75 µA a finger, ``pbias`` at 0.75 µA a finger, and ``pcas`` from a 1 µm by
10 µm diode at 0.75 µA. The core benches take the same lines from the sizes
file.

Predictions against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make compare`` (part of ``make test``) runs ``core_ac``, ``core_fold`` and
``core_op`` on the schematic netlist that the sizer's fingers give, through
spicelib at tt_1v20_27c and ss_1v08_125c, and ``core_op`` at ss, 1.08 V and
-40 °C, and fails on any figure outside its tolerance. The table is the output
of ``make compare`` at 5a65a00.

.. list-table:: Sizer against schematic (``make compare``)
   :header-rows: 1

   * - figure
     - tt sizer
     - tt schematic
     - ss sizer
     - ss schematic
     - tolerance
   * - DC gain (dB)
     - 72.66
     - 72.48
     - 67.58
     - 67.60
     - 3 dB
   * - ``ft`` (MHz)
     - 61.80
     - 61.86
     - 42.63
     - 42.78
     - 20%
   * - phase margin (°)
     - 70.74
     - 70.69
     - 74.11
     - 73.99
     - 5°
   * - phase margin, ``cl`` alone (°)
     - 24.85
     - 24.81
     - 31.86
     - 31.65
     - 5°
   * - folding-node pole, node (MHz)
     - 261.7
     - 277.7
     - 217.8
     - 229.2
     - 20%
   * - folding-node pole, signal path (MHz)
     - 216.7
     - 203.2
     - 176.3
     - 165.7
     - 20%
   * - supply current (µA)
     - 34.54
     - 34.55
     - 34.49
     - 34.51
     - 5%
   * - header drop (mV)
     - 8.042
     - 8.033
     - 11.76
     - 11.54
     - 15%
   * - output common mode (V)
     - 0.6095
     - 0.6092
     - 0.5317
     - 0.5330
     - 15 mV
   * - folding node (V)
     - 0.3185
     - 0.3185
     - 0.3130
     - 0.3134
     - 15 mV

The sizer's node pole reads 5 to 6% low and its signal path 6 to 7% high. The
``vds - vdsat`` of every active device agrees within 11 mV at ss_1v08_125c and
at ss, -40 °C, against a tolerance of 20 mV. The largest errors, 10 to 11 mV,
are on the PMOS sources, steered sources and cascodes, whose shared node sits
on the ``pcas`` line. That line's diode is 1 µm wide, and the sizer reads it
from the 2 µm finger at the same current density.

Two lessons came out of the first comparisons. Without the transcapacitance
``cdg`` of the input pair, the phase margin with ``cl`` alone read 12° high,
because the gate-to-drain feedforward of the pair adds a right-half-plane zero
near 0.8 GHz. The tables now hold the whole capacitance matrix. And the header
drop must be solved with the operating point, because 10 mV in front of a PMOS
mirror at a gm/ID of 14 costs 13% of its current.

Headroom check (DR10)
~~~~~~~~~~~~~~~~~~~~~

The sizer also solves the operating point at ss, 1.08 V, at -40 °C and 125 °C,
with the outputs at ``vcm`` and with ``outp`` at either end of the output range
that the design file states (``swing_v``, each output that far from ``vcm``,
the other opposite). Every active device must keep ``vds - vdsat`` of at least
``margin_mv``. The sizer fails with the device's name and the case where one
misses. The design file states a range of 25 mV and a margin of 15 mV.

.. list-table:: Least ``vds - vdsat`` of each case (``sizes/ota1.toml`` at 5a65a00)
   :header-rows: 1

   * - case
     - ss, -40 °C
     - ss, 125 °C
   * - outputs at ``vcm``
     - 43 mV (``mncasn``)
     - 64 mV (``mncasn``)
   * - ``outp`` 25 mV above ``vcm``
     - 16 mV (``mncasn``)
     - 39 mV (``mncasn``)
   * - ``outp`` 25 mV below ``vcm``
     - 16 mV (``mncasp``)
     - 39 mV (``mncasp``)

The NMOS cascodes now set the least margin in every case. At -40 °C the one on
the low output keeps 16 mV, 1 mV above the margin.

This range is what the present core holds, not the integrator's. The design
file also states the integrator's range, 0.2 V a side (``range_v``, from the
modulator model below). The sizer solves the same corners with the outputs at
its ends and writes into the sizes file each case's output common mode and the
devices under the margin, or the device that leaves it without an operating
point. The design file chooses what happens then. With ``range_check =
"report"``, as for this core, which does not hold that range yet (open items),
the sizer only reports the shortfalls. With ``"stop"`` it fails on the device
and case with the least margin, as a headroom miss at ``swing_v`` does. A core
whose model solves the range's ends also gets its gain and output common mode
there in the sizes file, and ``make compare`` holds both against ``core_swing``
at the first headroom corner where both ends solve (within 3 dB and 10 mV).

.. list-table:: Ends of the output range, ``outp`` 0.2 V from ``vcm`` and ``outn`` opposite (``sizes/ota1.toml`` at 5a65a00)
   :header-rows: 1

   * - case
     - ss, -40 °C
     - ss, 125 °C
   * - ``outp`` high
     - no operating point, ``mncmob`` off
     - no operating point, ``mncmob`` off
   * - ``outp`` low
     - no operating point, ``mncmoa`` off
     - no operating point, ``mncmoa`` off

At both temperatures the sense device of the CMFB half on the low output falls
below its table's gm/ID peak, where leakage sets its current, so the sizer
finds no operating point at either end of the range. ``make compare`` then
checks the device found off at the top end, ``mncmob``, in a second operating
point of ``core_op`` with the servo holding ``outp`` 0.4 V above ``outn``. Its
current must stay under 10% of its designed 0.875 µA, that is 87.5 nA. In
``make compare`` at 5a65a00 it carried 0.087 nA at ss_1v08_m40c and 22 nA at
ss_1v08_125c.

Before 5a65a00 the sizer still solved the top end at ss_1v08_125c (common mode
0.571 V, ``mpcasp`` -157 mV, ``mncasn`` -44 mV), and ``make compare`` held
those figures against the same operating point of ``core_op``. The common mode
agreed within 4 mV and every margin within 20 mV in the run of 2026-12-23 at
effeb6d (``mpcasp`` -157 against -151 mV, ``mncasn`` -44 against -39 mV).
Before that run the sizer solved one cascode gate for both sides, which put the
booster devices 28 mV off at the range's ends, and each side now has its own.

The first integrator's output range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The range comes from a behavioural model of the modulator around ota1
(``easystart-sizer modulator``, ``make study-modulator``). It runs the thesis'
second-order CIFB loop with a 1-bit quantizer and two delaying integrators (A
Frequency-Scalable 14-bit ADC for Low Power Sensor Applications, Section 3.2,
Figure 3.1), with the rounded coefficients of Table 3.2 (``a1 = b1 = 0.5``,
``a2 = b2 = 1.5``) from ``design/modulator.toml``. Both states are reset at the
start of each conversion. A conversion lasts 1507 cycles, the OSR of equations
4.2 to 4.4 with ``cs`` of 550 fF, 400 mV and 90 dB. The states are in units of
the locked ``vfs`` (0.4 V differential full scale), and the first integrator's
gain is ``cs/ci``, which the model checks against ``b1``.

An input is stable when the quantizer input stays within 20 full scales on
every cycle and the mean of the bits matches the input within 2/N. For this
loop the mean's error is exactly the first state at the end over ``b1*N``, so
the second condition says that the first integrator ends within full scale.
The bound of 20 is our choice for the ideal loop, whose quantizer input grows
without bound as the input nears full scale. A DC scan in steps of 0.005 gives
a stable range of ±0.95 of full scale. The first integrator's range was then
taken over every DC input of the scan and over sine inputs of 0.475 and 0.95 of
full scale with periods of one, two and four conversions, run for eight
conversions.

.. list-table:: First integrator's range (``make study-modulator`` on 2026-12-23 at effeb6d)
   :header-rows: 1

   * - figure
     - value
   * - differential output, least and greatest
     - -0.390 V and +0.385 V
   * - each output from the output common mode
     - 0.195 V either way
   * - largest step out of the greatest state
     - -0.389 V differential
   * - step out of the least state
     - +0.010 V differential

The least state is the first step after reset with an input of -0.95 of full
scale, since a quantizer input of zero counts as a 1 and the first step is then
``b1*u - a1``. The greatest is reached by a sine of 0.95 of full scale, from
which the next step is nearly a whole full-scale step. So each output must hold
its gain 0.195 V from ``vcm``, which the rows at 0.4 V apart cover, and no row
was added beyond them. The unit tests check the model's bit mean against DC
inputs of both signs, four cycles against values written out from the
difference equations, the NTF of equation 3.3, inputs past the stable range,
and a garbled model file. They also run the same loop in ngspice with ideal switches,
capacitors of 550 fF and 1.1 pF and ideal amplifiers
(``tests/cases/modulator/loop_bench.sp``): over 40 cycles the first
integrator's output agrees with the model within 1 µV and the bits are the same.

What the sizer changed
~~~~~~~~~~~~~~~~~~~~~~

The first sizes came from a hand calculation and single-finger operating points
(``make study-fingers``, ``study/finger_op.sp``). The sizer's first run, on the
design file of that time, kept every finger count but two.

.. list-table:: First sizes against the sizer's first run
   :header-rows: 1

   * - device
     - first sizes
     - sizer
     - reason
   * - ``mphdr``
     - 8 fingers, L 0.3 µm
     - 11 fingers, L 0.35 µm
     - L 0.3 µm is no node of the table grid. 11 fingers keep the drop at or
       below 12 mV at ss_1v08_125c (10.9 mV then, 11.8 mV at 5a65a00).
   * - ``mpcasn``, ``mpcasp``
     - 3 fingers
     - 2 fingers
     - A gm/ID of 9 raises their gate-source voltage, so they kept 43 mV of
       margin at ss_1v08_125c instead of 27 mV (65 mV at 5a65a00).

In that run the header dropped less than at the first sizes, so the PMOS
sources carried about 3% more and the output common mode sat 10 to 14 mV higher
at tt and ss. The sizes below are those of 5a65a00, after that commit changed
the tail, the NMOS cascodes, the booster devices and the MOS capacitors in the
design file.

.. list-table:: Device sizes (``sizes/ota1.toml`` at 5a65a00)
   :header-rows: 1

   * - device
     - kind
     - L (µm)
     - fingers of 2 µm
   * - ``mptail``
     - PMOS
     - 1
     - 25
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
     - 4
   * - ``mnboostn``, ``mnboostp``
     - NMOS
     - 4
     - 1
   * - ``mpboostn``, ``mpboostp``
     - PMOS
     - 1
     - 2
   * - ``mncompn``, ``mncompp`` (MOS capacitors)
     - NMOS
     - 2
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
     - 2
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
     - 0.35
     - 11
   * - ``mpinv``
     - PMOS
     - 0.13
     - one finger of 0.5 µm
   * - ``mninv1``, ``mninv2``
     - NMOS
     - 0.5
     - one finger of 0.5 µm each

Schematic evidence
------------------

The core benches feed the bias lines from kit diodes with ideal currents on a
supply of their own (``vsupb``), so ``i(vsup)`` is the core alone. A DC servo
holds the outputs balanced and opens far below 1 Hz, so gain is read at the
true operating point. The load of each side is ``cl`` to ground and ``ci`` in
series with ``cs``, all ``cap_cmim`` sized from the locked parameters.

Open-loop response
~~~~~~~~~~~~~~~~~~

``signoff sim signoff/ota1.toml core_ac --schematic --samples 0`` at 5a65a00
gave:

.. list-table:: ``core_ac`` on the schematic
   :header-rows: 1

   * - corner
     - gain (dB)
     - ft (MHz)
     - phase margin (°)
     - phase margin, ``cl`` alone (°)
     - output common mode (V)
   * - tt_1v20_27c
     - 72.5
     - 61.9
     - 70.7
     - 24.8
     - 0.609
   * - ss_1v08_125c
     - 67.6
     - 42.8
     - 74.0
     - 31.7
     - 0.533
   * - ff_1v32_m40c
     - 75.1
     - 85.7
     - 65.8
     - 18.4
     - 0.680

The schematic meets 60 dB and 36 MHz at ss_1v08_125c. The phase margin with
``cl`` alone is low (18 to 32°) because the sampling-phase load is only 40 fF.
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

``core_fold`` reads the pole directly. It holds each output at AC with a large
capacitor and injects a small AC current at ``foldn`` (and, in a second
instance, at ``foldp``). At DC the outputs are free, so the CMFB sets their
common mode and a servo keeps them balanced. It prints two frequencies for each
side. The node pole is where the phase of the node voltage per injected ampere
reaches -45°. The signal-path figure is where the cascode's share of the
injected current, read in a zero-volt source in series with the output's
capacitor, falls 3 dB below its value at 1 kHz. Before 4ec9cbe the bench held
both outputs at ``vdd/2`` with voltage sources. On the signed-off core both forms
read the same poles within 1 MHz (277.3 and 203.0 MHz at tt in ``make compare``
at 4ec9cbe, against the table below). On the all-steered core of attempt 5 the
old form left the CMFB nothing to regulate, and the steered sources carried
15.3 µA instead of 6.1 µA.

.. list-table:: Folding-node pole of ``foldn`` on the schematic (``signoff sim signoff/ota1.toml core_op --schematic --samples 0`` and ``core_fold --schematic --samples 0`` at 5a65a00)
   :header-rows: 1

   * - corner
     - ``core_op`` estimate (MHz)
     - ``core_fold`` node pole (MHz)
     - ``core_fold`` signal path (MHz)
     - ``ft`` of ``core_ac`` (MHz)
   * - tt_1v20_27c
     - 276
     - 278
     - 203
     - 61.9
   * - ss_1v08_125c
     - 228
     - 229
     - 166
     - 42.8
   * - ff_1v32_m40c
     - 314
     - 314
     - 232
     - 85.7

The estimate lies within 1% of the node pole that the AC run reads, inside
the 20% that we hold it to. The signal path rolls off earlier, at 0.72 to 0.74
times the node pole at each corner, so we hold the lower, signal-path figure to
DR4's three times ``ft``. On the schematic it is 3.9 times ``ft`` at
ss_1v08_125c.

At the sizes before 5a65a00 the extracted netlist sat just under that bound.
``signoff sim signoff/ota1.toml core_fold`` (extracted, "rc") read a
signal-path figure of 119 MHz for ``foldn`` and 107 MHz for ``foldp`` at
ss_1v08_125c, 3.3 and 2.94 times the extracted ``ft`` of 36.4 MHz, and node
poles of 166 and 164 MHz. An earlier layout placed the ``n`` side of every
differential net far from both rows, so ``foldn`` carried 58.5 fF of wiring
against ``foldp``'s 28.5 fF and read 103 MHz, 2.84 times ``ft``. Now each side
runs next to one row (Layout below), and at those sizes the two carried 42.9
and 44.0 fF (the sum of the capacitors on each net's pieces in
``build/signoff/ota1/netlists/ota1_core.spice``). ``foldp``'s signal path
stayed 2% under DR4's three times ``ft``, because its booster gate ``ncgp``
carried 26.2 fF of wiring against ``ncgn``'s 19.2 fF. The sizer predicted then
that a larger MOS capacitor on the booster outputs raises the signal-path pole
(L 4 µm instead of 3 µm: 201 against 180 MHz at ss_1v08_125c on the schematic,
``ft`` 2% lower), but it also slows the booster loop, whose doublet the
integrator bench must judge first. The integrator bench then asked for the
opposite (Booster current for settling, below). At 5a65a00 the extracted
``core_fold`` reads 126 MHz for ``foldn`` and 113 MHz for ``foldp`` at
ss_1v08_125c, 3.26 and 2.92 times the extracted ``ft`` of 38.7 MHz
(``signoff sim signoff/ota1.toml core_fold --samples 0`` and ``core_ac
--samples 0`` at e9e839e, the same design). ``foldp`` stays 3% under the
bound, and that stays listed.

The sign-off run does not run ``core_fold``, so the extracted pole has not been
read at 5a65a00. In the extracted netlist of the sign-off run of ``.ci/run`` at
5a65a00, ``foldn`` and ``foldp`` carry 42.6 and 44.1 fF, and ``ncgp`` carries
28.2 fF against ``ncgn``'s 23.0 fF.

The thesis' stage 1 opamp (Sections 4.5 and 5.1.2) is also a PMOS-input folded
cascode, but its NMOS sources are driven as a second input pair and it adds a
slew-enhancing network. Its Table 5.1 gives 76.4 dB, 76.8° and a ``β·ft`` of
20.0 MHz at its slow corner (SS, 1.6 V, 125 °C) for 8.3 µA. Our core spends
about 35 µA for an ``ft`` of 43 MHz into a heavier load at 1.08 V, and reaches
67.6 dB at ss only through gain boosting (schematic runs at 5a65a00). At 1.08 V
there is no room for the thesis' stacked complementary input, and a second pair
on the NMOS side would have to sit near ``vss`` with the folding node. Slew
enhancement was left out of this first design, and the settling bench of the top
cell will show whether the 100 ns row needs it. The price is a core current
about four times the thesis' at a supply about two thirds of it.

Common mode after power-up (DR5, DR7)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_power`` starts with every node discharged and raises ``en`` at 1 µs.
In ``signoff sim signoff/ota1.toml core_power --schematic --samples 0`` at
5a65a00 the output common mode settles to 1% in 252 ns at tt, 303 ns at
ss_1v08_125c and 222 ns at ff_1v32_m40c, and its final value (0.609, 0.533 and
0.680 V) equals the ``.op`` value of ``core_ac`` to 0.1 mV at each corner.

The CMFB loop does not set this time. Its transconductance per side is::

    G = 2 · gm_o·gm_r / (gm_o + gm_r) · gm_s / gm_d

where the first factor is one half of the differential-difference pair
(``mncmoa`` against ``mncmra``) and the second is the ratio of a steered source
(``mpcmn``) to the CMFB diode (``mpcmdiode``). With the values that ``core_op``
prints at tt at 5a65a00 (17.6, 15.6, 49.9 and 25.9 µS) G is 31.8 µS. Into ``cl``
plus ``ci`` in series with ``cs``, 407 fF a side, that is a time constant of
12.8 ns, and 1% takes 4.6 of them, 59 ns.

The time is set by the bench's ``pbias`` line. When the header raises
``vddi``, the gate capacitance of the PMOS devices on ``pbias`` kicks the line
up by 151 mV (``core_power`` prints ``pbias_kick_mv``), and the bench's
one-finger diode pulls it back. ``core_op`` gives the line's capacitance as
538 fF (gate capacitance with overlaps of the tail, both sources, both booster
loads and the diode) and the diode's conductance as 12.5 µS, a time constant
of 43.1 ns. A ``pbias`` error of δv moves each output's current by
(``gm_src`` + ``gm_tail``/2)·δv, that is 194 µS·δv, and the CMFB turns that
current into a common-mode error of 1/G. The common mode is within 1%
(6.1 mV) once δv is below 6.1 mV · 31.8 / 194 = 1.00 mV, which takes
43.1 ns · ln(151 / 1.00) = 216 ns. The simulation reads 252 ns, 17% longer.
The estimate takes one figure from the same run, the size of the kick, and
depends on it only through the logarithm.

The bias generator therefore has to bring ``pbias`` back quickly after the
header switches. In ``bias_gen`` the line is held by the reference's own PMOS
diode with only 75 fF of storage, and the wake bench below shows the whole
block settled to 1% in under 1.2 µs.

Saturation margins at ss, 1.08 V and -40 °C (DR10)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/ota1.toml core_op --schematic --corner ss_1v08_125c --at temp=-40``
prints ``vds - vdsat`` of every active device, and ``make compare`` runs the
same operating point through spicelib and holds the sizer's margins against it
(table above). In that run at 5a65a00 every margin is positive, and the core
draws 33.2 µA. Both halves of each pair read the same.

.. list-table:: Saturation margins at ss, 1.08 V and -40 °C
   :header-rows: 1

   * - device
     - margin (mV)
   * - ``mncasn``, ``mncasp``
     - 43
   * - ``mncmtaila``, ``mncmtailb``
     - 63
   * - ``mpcmn``, ``mpcmp``
     - 68
   * - ``mpsrcn``, ``mpsrcp``
     - 77
   * - ``mpboostn``, ``mpboostp``
     - 148
   * - ``mptail``
     - 197
   * - ``mpcasn``, ``mpcasp``
     - 236
   * - ``mnsinkn``, ``mnsinkp``
     - 274
   * - ``mpinp``, ``mpinn``
     - 296
   * - ``mncmra``, ``mncmrb``
     - 298
   * - ``mncmoa``, ``mncmob``
     - 335
   * - ``mpcmx``
     - 376
   * - ``mpcmdiode``
     - 392
   * - ``mnboostn``, ``mnboostp``
     - 700

As a check at tt, the sink's margin of 190.5 mV equals the folding node's 318.5
mV less the 128 mV ``vdsat`` of a sink finger in ``make study``.

Mirror ratios at tt (DR12)
~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_op`` divides each mirror's current by its fingers times the current of
the bench's one-finger diode.

.. list-table:: Mirror ratios at tt (``core_op`` of ``make compare`` at 5a65a00)
   :header-rows: 1

   * - mirror
     - ratio
   * - ``mnsinkn``, ``mnsinkp``
     - 1.02
   * - ``mncmtaila``, ``mncmtailb``
     - 1.00
   * - ``mptail``
     - 0.86
   * - ``mpboostn``, ``mpboostp``
     - 0.86
   * - ``mpsrcn``, ``mpsrcp``
     - 0.82

The NMOS mirrors agree within 2%. The PMOS mirrors read low because their
sources sit on ``vddi`` while the bench's diode sits on ``vdd``. ``core_op``
prints the header's drop, 8.0 mV at 34.5 µA, and at a gm/ID of 16.5 that takes
about 13% off the current. The sizer counts this drop at the sizing corner
when it sizes a PMOS mirror. The bias generator's own header drops 4.6 mV at
tt, so in the top cell the core's PMOS sources carry a few per cent more than
in the core benches.

Supply current with the core disabled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``core_off`` lowers ``en`` at 1 µs and averages ``i(vsup)`` from 38 to 40 µs. A
plain ``.op`` with ``en`` low found a false solution with ``vdd`` sinking about
0.1 µA, so the power-down state is reached by a transient. In ``signoff sim
signoff/ota1.toml core_off --schematic --samples 0`` at 5a65a00 the core draws
0.19 nA at tt, against the specification's 10 nA for the whole block. It draws
22 nA at ss_1v08_125c and 0.11 nA at ff_1v32_m40c, where the specification sets
no limit.

The off devices are the header ``mphdr`` (11 fingers of 2 µm, L 0.35 µm) and
the inverter's NMOS stack (two fingers of 0.5 µm, L 0.5 µm, in series). As a
hand check, the tt table gives 5.2 pA a µm at L 0.35 µm with ``vgs`` 0 and
``vds`` 1.2 V, so the header's 22 µm leak about 0.11 nA. The remaining
0.08 nA are the n-well junctions and gate leakage.

Layout
------

``layout/ota1_core.tcl`` draws every device with the kit's Magic generator
(``sg13g2::sg13_lv_nmos`` and ``sg13_lv_pmos``), each with a gate ring and its
own guard ring. NMOS devices form a row at the bottom and PMOS devices a row at
the top, in the order that ``[layout.ota1_core]`` of the design file gives. Both
orders are mirror images about an axis: each device of the ``n`` side (such as
``mncasn``, ``mpinp`` and the half of the CMFB pair that senses ``outn``) has its
partner of the ``p`` side at the same distance on the other side. The axis is
the middle of the tail ``mptail`` in the PMOS row and the gap between the
cascodes in the NMOS row, and the generator shifts the NMOS row so that the two
axes coincide. The partner on the right is drawn mirrored left to right (Magic's
``sideways``), so both devices of a pair have their gate and bulk taps on the
outer side. The enable inverter, the header and the CMFB diodes are not paired
and sit at the row ends.

Every source, drain, gate and guard ring reaches a Metal3 track of its net in a
channel beside its row through its own Metal2 strap, and a net used in both rows
is joined by a Metal4 bridge within the span of its tracks. Each side of a
differential net keeps to its own half of the rows, so both sides share one
track height, nearest the row, each on its own half, and their straps, tracks
and bridges are mirror images. The common-mode swing of a step then loads both
sides alike and does not turn into a differential error (The first integrator).
The two tracks of a pair end at least 1.3 µm apart at the axis, so ``outp`` and
``outn`` couple by 0.01 fF on the extraction of the sign-off runs of 2026-12-25. A pair one of whose sides reaches
into the other half would get two tracks instead, the ``n`` side next to the
NMOS row and the ``p`` side next to the PMOS row. Every port is labelled on
Metal3, and ``vss`` is one net that ties every NMOS guard ring. The bulk nets
(``vss`` and ``vdd``) run on 1 µm tracks, the others on 0.3 µm tracks. On
attempt 7's extraction the narrow ``vss`` track of the core rose 3.7 mV above the
pin at its far end, which took the sinks' current down by about 7%.

``make layout`` runs Magic in batch with the kit's magicrc and writes
``build/gds/ota1_core.gds``. In the sign-off runs of ``make signoff`` on
2026-12-25 the cell is 7,963 µm² and its extraction carries 510 fF of wiring
capacitance.

Sign-off of the extracted core
------------------------------

Every cell is extracted with resistance and capacitance (``parasitics = "rc"``
in ``signoff/ota1.toml``). The sign-off run of ``.ci/run`` at 5a65a00 passed
``drc``, ``lvs``, ``pex`` and ``rebuilt`` on ``ota1_core`` and ended SIGNOFF
OPEN, every failure being on the pending list. The extracted netlist carries
559 fF of wiring capacitance. The ``core_ac`` bench of that run gave the
figures below. The other rows are history, from the sign-off runs of
2026-12-22 at the first sizes and at the sizer's sizes before 5a65a00.

.. list-table:: ``core_ac`` on the extracted netlist, RC extraction (``signoff run``): first sizes, sizer's sizes before 5a65a00, and at 5a65a00
   :header-rows: 1

   * - corner
     - gain (dB)
     - ft (MHz)
     - phase margin (°)
     - phase margin, ``cl`` alone (°)
     - output common mode (V)
   * - tt_1v20_27c, first
     - 73.5
     - 50.5
     - 69.8
     - 34.8
     - 0.607
   * - tt_1v20_27c, before 5a65a00
     - 72.8
     - 51.7
     - 68.9
     - 33.2
     - 0.617
   * - tt_1v20_27c, 5a65a00
     - 72.3
     - 55.3
     - 67.0
     - 32.3
     - 0.607
   * - ss_1v08_125c, first
     - 68.5
     - 35.4
     - 72.8
     - 39.8
     - 0.535
   * - ss_1v08_125c, before 5a65a00
     - 67.7
     - 36.4
     - 71.9
     - 38.1
     - 0.550
   * - ss_1v08_125c, 5a65a00
     - 67.5
     - 38.7
     - 70.8
     - 37.9
     - 0.530
   * - ff_1v32_m40c, first
     - 76.0
     - 68.6
     - 65.9
     - 30.0
     - 0.677
   * - ff_1v32_m40c, before 5a65a00
     - 75.2
     - 70.0
     - 65.0
     - 28.5
     - 0.683
   * - ff_1v32_m40c, 5a65a00
     - 74.8
     - 75.2
     - 62.1
     - 27.1
     - 0.678

The stretch rows ``core_gain`` (60 dB) and ``core_ft`` (30 MHz) are met at every
corner. At 5a65a00 extraction costs 9.5% of ``ft`` at ss_1v08_125c against the
schematic (38.7 against 42.8 MHz). In the runs of 2026-12-22 the sizer's
smaller header drop and the balanced folding-node tracks gave about 3% more
``ft`` and 0.8 dB less gain than the first sizes.

For the simulation budget (DR6), ``core_power`` on the RC-extracted netlist at
tt simulates 6 µs with 1 ns steps. The sign-off run does not run ``core_power``,
so its extracted figures are still those of the sizes before 5a65a00. There the
whole ``signoff sim`` command took 18 s of user time, about 3.0 CPU seconds per
simulated µs (``/usr/bin/time -v signoff sim signoff/ota1.toml core_power
--corner tt_1v20_27c``), and the common mode settled to 1% in 261 ns, against
233 ns on the schematic at those sizes (252 ns on the schematic at 5a65a00). The
bench holds the differential output with a feedback of 0.1, as the wake bench
does. Without it the extracted core's offset walked the outputs apart by 0.33 V
in 30 µs, because the bench's servo does not act within a transient, and the
common mode followed.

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
writes ``build/gds/ota1.gds``. In the sign-off runs of ``make signoff`` on
2026-12-25 the cell is 15,523 µm².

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
     - output common-mode reference, ``vdd/2`` from a low-impedance reference
       (the benches drive it from an ideal source)
   * - ``vcmi``
     - input
     - input common-mode reference, about 0.3 V, passed through

The sign-off runs of ``make signoff`` on 2026-12-25 passed ``drc``, ``lvs``
and ``pex`` on all three cells. With RC extraction the extracted wiring is
300 fF in ``bias_gen``, 510 fF in ``ota1_core`` and 829 fF in ``ota1``.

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

The deck sets ngspice's ``noopiter`` option, so the operating point that starts
each partial run goes straight to gmin stepping. At the sizer's sizes before
5a65a00 one extraction of the ``startup_removed`` copy left the direct Newton
start of a partial run at ff_1v32_m40c without a solution, and the fault entry
reported a crash instead of a catch. A gmin raised from 1 pS to 10 pS cured that
deck but left a partial run of another extraction settled 0.3 mV off its lines,
one line band, so it never woke. With ``noopiter`` both decks ran through: the
fault copy counted 4 stuck cycles at ff_1v32_m40c and the other deck woke its
partial runs in 0.519 µs at most.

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

.. list-table:: ``wake`` on the extracted ``ota1`` (the sign-off run of ``.ci/run`` at 5a65a00)
   :header-rows: 1

   * - corner
     - ``t_wake_us``
     - worst cycle
     - ``stuck_cycles``
     - ``t_wake_partial_us``
     - reference current (µA)
     - reference common mode (V)
   * - tt_1v20_27c
     - 0.893
     - first, from zero current
     - 0
     - 0.674
     - 38.41
     - 0.633
   * - ss_1v08_125c
     - 1.114
     - first
     - 0
     - 0.995
     - 35.70
     - 0.576
   * - ff_1v32_m40c
     - 0.663
     - first
     - 0
     - 0.529
     - 41.07
     - 0.691

Under mismatch (20 samples at tt) ``t_wake_us`` lies between 0.876 and
0.931 µs and no cycle is stuck. The wake from the zero-current state is the
slowest cycle at every corner. On the schematic the same bench gave 0.686,
0.800 and 0.511 µs (``signoff sim signoff/ota1.toml wake --schematic --samples
0`` at 5a65a00), so extraction adds 30 to 39%. At the sizer's sizes before
5a65a00 the sign-off run gave 0.836, 1.058 and 0.605 µs, and 0.815 to 0.879 µs
under mismatch. At the first sizes they were 0.838, 1.072 and 0.615 µs, and
0.811 to 0.886 µs under mismatch.

As a second reading of the same waveform, the bench also finds the first cycle's
wake time inside ngspice. It forms each error in units of its band, takes their
largest and measures its last fall through 1 (``t_wake_first_s``). At tt on the
extracted netlist the sign-off run at 5a65a00 gives 0.8896 µs against 0.8929 µs
from the script. The script is longer by up to one time step, because it counts
from the first sample back in band rather than the interpolated crossing.

Power-up, power-down and the start-up fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``ramp`` bench powers the block up from empty capacitors (``uic``, every
node at 0 V) with ``en`` following ``vdd``, once in 10 ns and once in 100 µs,
and prints ``stuck`` = 1 if the current 3 µs after either ramp is below 10% of
a kicked reference run (second review, case 3). In the sign-off run of
``.ci/run`` at 5a65a00 the current reached the reference at every corner, so
the project row ``startup_ramp`` is met.

The ``off`` bench starts live, lowers ``en`` at 1 µs and averages the supply
current from 38 to 40 µs, with the outputs left on their load capacitors. On
the extracted block it reads 0.44 nA at tt, against 10 nA, in the sign-off run
at 5a65a00. While ``en`` is low the outputs must be left on their capacitors.
No line of the block is clamped while ``en`` is low, so a reset or reference
that holds the outputs near ``vcm`` draws current through the core, and the
supply current then exceeds the powered-down limit.

``tests/faults/startup_removed.patch`` deletes ``mnstart`` from
``netlist/bias_gen.spice`` and ``layout/bias_gen.tcl``. Applied to a copy at
the first sizes, the schematic wake bench (``signoff sim signoff/ota1.toml wake --schematic
--samples 0``) reported 4 stuck cycles at tt, 2 at ss_1v08_125c and 4 at
ff_1v32_m40c, with ``t_wake_us`` at the full 2.5 µs on time and no voided run.
At ss_1v08_125c the first two cycles stayed stuck, and leakage at 125 °C let
the reference restart by itself within the 20 µs off time, so the last two
cycles woke in 1.7 and 1.6 µs (extracted fault run at the first sizes). The two
``[[fault]]`` entries (``spec:startup`` and ``spec:wake``, each rebuilt with
``make layout``) were caught in the sign-off run with the same counts on the
extracted netlist, and again at the sizer's sizes before 5a65a00. In the
sign-off run of ``.ci/run`` at 5a65a00 both were caught again, with 4 stuck
cycles at tt, 2 at ss_1v08_125c and 4 at ff_1v32_m40c and ``t_wake_us`` of
2.5 µs at all three corners. The five partial runs still wake without the
start-up device (at most 1.23 µs, at ss_1v08_125c, in that fault run), because
a line preset halfway or more already carries enough current for the loop to
regenerate.

The first integrator
~~~~~~~~~~~~~~~~~~~~

The ``integrator`` bench runs ``ota1`` as the first integrator of the thesis
(A Frequency-Scalable 14-bit ADC for Low Power Sensor Applications, Figure
4.2). Each side has a sampling capacitor ``cs`` of 550 fF, an integrating
capacitor ``ci`` of 1.1 pF from the output back to the opposite input, and
``cl`` of 40 fF from the output to ground for the next stage. All are
``cap_cmim`` sized from the locked parameters. Four NMOS switches a side
connect the sampling capacitor. In the sampling phase (``phi1``) its left plate
takes the sampled level and its right plate ``vcmi``. In the integration phase
(``phi2``) the left plate takes the reference level and the right plate the
summing node, so each step moves the differential output by ``cs/ci`` times the
change of the left plates. The left-plate switches run on delayed copies of
the phases (``phi1d``, ``phi2d``), which open 1 ns after the right-plate ones.
Every edge takes 0.5 ns, and the next phase rises 3 ns after the start of the
half period, so the gaps lie inside each half period.

The sampled and reference levels are centred on 0.2 V (``input_cm`` in the
design file), 0.1 V below ``vcmi``, so that a left plate never rises above
0.4 V, where an NMOS switch at ss and 1.08 V still conducts. The sizer sizes
the switches (``[integrator]`` in the design file, written to the sizes file).
At each of tt_1v20_27c, ss_1v08_125c and ss_1v08_m40c it takes the on-resistance
of one 2 µm finger of length 0.13 µm from the tables (``vds/id`` at 10 mV), at
0.4 V for the left plate and at ``vcmi`` for the right one, and counts fingers
until the pair in series stays under ``0.2/gm`` of the input pair (equation
4.6). A corner that the sizer does not predict, here the slow-cold one, takes
the greatest predicted ``gm``. It chose 5 fingers (10 µm). The table values agree
with ngspice operating points of one finger within 0.2% at ss_1v08_m40c and
ss_1v08_125c (``tests/test_switches.py``).

.. list-table:: Switch pair of the integration phase, 5 fingers (sizes file)
   :header-rows: 1

   * - corner
     - in series (Ω)
     - ``0.2/gm`` (Ω)
   * - tt_1v20_27c
     - 331
     - 1,233
   * - ss_1v08_125c
     - 726
     - 1,595
   * - ss_1v08_m40c
     - 1,038
     - 1,233

The bench first runs ten clocked periods at ``fclk`` from the middle of the
range, with the sampled level changing sign every period, and prints
``i_active_ua``, the average ``vdd`` current over those ten periods, and
``out_cm_v``, the output common mode in the 50 ns before them. It then runs six
held steps. Each starts from the state that the clocked integrator holds (Start
of the held steps), idles 0.1 µs in the sampling phase, holds the integration
phase for 0.6 µs and then the sampling phase for 0.2 µs.

.. list-table:: Held steps of the ``integrator`` bench
   :header-rows: 1

   * - step
     - start (V, differential)
     - step (V, differential)
   * - 1, 2
     - 0, the middle
     - +0.2 and -0.2, by ``vfs``
   * - 3, 4
     - +0.4 and -0.4, the ends
     - -0.2 and +0.2, by ``vfs`` back into the range
   * - 5, 6
     - +0.4 and -0.4
     - -0.4 and +0.4, twice ``vfs``

The ends are those of the stated range (``range_v`` of 0.2 V a side). From an
end only the step back into the range is taken, because the loop never steps
outward from its greatest or least state. The loop's largest step, 0.389 V in
the modulator model, is covered by steps 5 and 6. ``python3 -m
easystart_sizer.integrator`` reads the six recorded steps. Each half period
starts where its falling clock leaves its high level. The final value is the
average over the last 50 ns of the held phase, and ``settle_ns`` is the time
after which the differential output stays within ``settle_band`` (0.1%) of the
step from it, ``settle_fine_ns`` the same to ``settle_fine_band`` (0.01%). The
worst of the six is printed. ``settle_light_ns`` is the same reading for the
sampling phase that follows, where the load is ``cl`` alone. A step still out
of band in the final 50 ns, or one that covers less than half of the step the
case asks for, reads as the whole held phase and is counted in
``unsettled_steps``. The plan holds the phase for 2 µs. In a run of the
bench at tt on the extracted netlist with 1 ns steps and ``reltol`` of 1e-4,
every step stayed within 0.1 µV of its final value from 0.5 µs into the held
phase, under 1% of the fine band, so the CI form holds it for 0.6 µs.
The same run gave a worst ``settle_ns`` of 89.38 ns. The bench's own
accuracy, 2 ns steps at ``reltol`` of 1e-4, gives 89.64 ns, while 2 ns steps
at the default ``reltol`` gave 89.94 ns for the worst step but moved step 6 by
16 ns, so the deck sets ``reltol``.

.. list-table:: ``integrator`` on the extracted ``ota1`` (the sign-off runs of ``make signoff`` on 2026-12-25)
   :header-rows: 1

   * - corner
     - ``settle_ns``
     - worst step
     - ``settle_fine_ns``
     - ``settle_light_ns``
     - ``i_active_ua``
     - ``out_cm_v``
   * - tt_1v20_27c
     - 83.6
     - 5
     - 116.7
     - 7.1
     - 38.52
     - 0.630
   * - ss_1v08_125c
     - 74.3
     - 5
     - 117.3
     - 7.9
     - 35.81
     - 0.573
   * - ff_1v32_m40c
     - 77.1
     - 4
     - 100.8
     - 5.7
     - 41.19
     - 0.689

The common mode rises by about 190 mV while the output slews and comes back
over the next 100 ns. Where the two sides of the core carry unequal wiring,
that swing drives unequal currents into them, and the last 0.1% of the
differential output follows its return. The extraction of the earlier layout at
709f8e7, whose outputs carried 35 and 27 fF of wiring, read 104.9 ns for step 5
at tt, against 61.1 ns on the schematic, and 100 ns after the start of a step
out of either end its error was +0.6 mV whichever way the step went (session
runs of the integrator deck on both netlists, 2026-12-25). The layout now
draws the two sides as mirror images (Layout).

Under mismatch (20 samples at tt) ``i_active_ua`` lies between 34.3 and 43.1 µA. The
current of the whole block agrees with the design's branch currents. The
design file gives the core ``tail + 2 * (cascode + booster_load + cmfb_tail)``,
15 + 2 × (6.5 + 1.2 + 1.75) = 33.9 µA, and the bias generator draws 4.1 µA at
tt (``make study-bias``, design notes of the bias generator), 38.0 µA in all
against 38.52 µA from the bench.

For the settling time, a hand estimate at tt has three parts. The output first
slews, then the boosters recover, then it settles linearly.

#. The gaps take 3 ns.
#. At the start of the integration phase the left plates jump by 0.2 V a side,
   and the summing node follows by ``cs/(cs + cin + ci·c_o/(ci + c_o))``,
   0.148 V, with about 0.1 pF at the input (12 fingers of 6.3 fF from the
   tables, with wiring and switch junctions) and about 0.1 pF on the output
   (``cl``, the core's 29 fF and the extracted wiring). Through ``ci`` the
   output takes 0.136 V of that the wrong way, 136% of its 0.1 V step, where
   a recorded step 1 shows 133%. Each output must then travel 0.236 V. The slew rate is
   ``io/cout`` with ``io`` half the 15 µA tail and ``cout`` 0.51 pF (``cl``,
   ``ci`` in series with ``cs`` and the input, the core's own), 14.7 V/µs.
   Slewing stops 72 mV short, where the input error ``io/gm`` (45 mV at
   165 µS) over the feedback factor ``beta`` of 0.63 brings the pair back into
   its linear range, so it takes 11 ns.
#. While the output slews, one side's pair carries the whole tail, more than
   its sink, so that side's cascode turns off and its booster drives the
   cascode gate to the rail. Only the booster load pulls it back, 0.58 V at
   1.24 µA into 97 fF (the MOS capacitor's 48 fF at 0.64 V, four cascode
   gates of 6.4 fF and about 23 fF of extracted wiring), 45 ns.
#. The linear part runs from 72 mV to 0.1% of the 0.1 V step with the time
   constant ``1/(2*pi*beta*ft)``, 4.4 ns with ``ft`` of 58.0 MHz from the
   ``ac`` bench, so ln(720) of them, 29 ns.

The estimate is 88 ns for a step of ``vfs`` from the middle, against 68.1 ns
and 73.1 ns for steps 1 and 2 from the bench at tt, so on the symmetric layout
it is about 20% high. The slewing and linear parts alone give 43 ns, so the
booster term is needed. At the
previous booster current of 0.63 µA, with three cascode fingers and the 3 µm
MOS capacitor (66 fF), the same estimate gives 142 ns against 124 and 139 ns
for steps 1 and 2 (``signoff sim signoff/ota1.toml integrator --samples 0`` on
the first form of the bench at the sizes before 5a65a00). ``tests/test_integrator.py`` checks the script
itself against a single pole worked out on paper, with a case at 100.5 ns and
one at 99.5 ns.

Booster current for settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the sizes before 5a65a00, with 0.6 µA in each booster, the bench missed the
``settle`` row at every corner, 134 to 144 ns on the extracted top cell. The
recorded waveforms showed the booster output on the side whose cascode turned
off collapse to 0.09 V and climb back at its load current, while the
differential output overshot by 38% of the step. A script added parallel copies of the booster loads and boosters to
the first extracted netlist, with no new extraction, and the bench gave these
worst settling times.

.. list-table:: Worst ``settle_ns`` with booster loads added to the first extracted netlist
   :header-rows: 1

   * - booster loads, booster fingers
     - tt_1v20_27c
     - ss_1v08_125c
     - ff_1v32_m40c
   * - 1, 1 (first sizes)
     - 144
     - 134
     - 134
   * - 2, 1
     - 82
     - 77
     - 84
   * - 3, 1
     - 64
     - 97
     - 62
   * - 2, 2
     - 101
     - 106
     - 94
   * - 3, 2
     - 78
     - 84
     - 77

A wider booster loads the folding node with its gate, and the third load
lowers the output common mode at ss_1v08_125c to 0.537 V, where the
range's ends run the low output's cascode out of ``vds``. So the design file
now asks for 1.2 µA in each booster (two load fingers) at a ``gm/ID`` of 10,
one finger. That raised the folding nodes by 44 mV at tt and left the low output's
NMOS cascode 13 mV in the headroom check at ss_1v08_m40c, under its 15 mV
margin, so the cascodes went from 3 to 4 fingers (``gm/ID`` 15.5 to 17), which
gives 16 mV. A 3 µm booster instead, at one finger, kept 3 cascode fingers but
lowered the folding nodes again and gave 104 ns at ss_1v08_125c. The MOS
capacitor went from 3 µm to 2 µm, 66 to 45 fF in the sizes file, which took
8 ns off the worst step. At 1.5 µm the worst step fell by 4 ns more while the phase
margin with ``cl`` alone fell to 23.9° at ff_1v32_m40c, so 2 µm was kept
(the attempts of ``signoff sim signoff/ota1.toml integrator --samples 0`` on
the rebuilt layout, 2026-12-23). The block draws 2.2 µA more at tt (36.2 to
38.5 µA in the integrator bench), 1.2 µA of it in the boosters and the rest in
the sinks, whose current rises with the folding nodes.

The change costs the output range at ss_1v08_125c. With the outputs 0.4 V
apart the core's gain there fell from 47.8 to 29.2 dB (``core_swing``), because
the output common mode at that corner fell by 20 mV and the higher folding
nodes leave the low output's cascode less ``vds``. Those rows were already out
of reach, and the ``settle`` row is the specification's.

Open-loop response of the top cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``ac`` bench holds the inputs of ``ota1`` at ``vcmi`` with a DC servo that
nulls each sample's offset and opens far below 1 Hz (second review, case 5),
loads each output with ``cl`` and with ``ci`` in series with ``cs``, and reads
``gain_db`` at 1 Hz, ``ft_mhz`` and ``pm_deg``. A second AC run with ``ci`` and
``cs`` cut off by a series resistor that is set to 1 PΩ for the AC analysis
alone reads ``pm_light_deg`` with ``cl`` alone. A resistor changed for the
operating point too left the node between it and ``ci`` floating, and the
operating point read -17 GV there.

.. list-table:: ``ac`` on the extracted ``ota1`` (the sign-off run of ``.ci/run`` at e9e839e)
   :header-rows: 1

   * - corner
     - ``gain_db``
     - ``ft_mhz``
     - ``pm_deg``
     - ``pm_light_deg``
     - ``out_cm_v``
   * - tt_1v20_27c
     - 73.1
     - 58.0
     - 64.5
     - 29.7
     - 0.633
   * - ss_1v08_125c
     - 68.1
     - 39.2
     - 68.2
     - 34.5
     - 0.576
   * - ff_1v32_m40c
     - 75.4
     - 80.4
     - 60.2
     - 25.4
     - 0.691

Under mismatch (30 samples at tt) ``gain_db`` lies between 71.2 and 74.5 dB and
``ft_mhz`` between 54.9 and 61.5 MHz. The stretch row ``gain_stretch`` (70 dB) is
missed at ss_1v08_125c, and the binding row ``gain_stretch_binding`` keeps it
on ``signoff/pending`` (Open items). The output common mode of ``ac`` lies
within 0.8 mV of the integrator bench's at tt (DR7), and within 2 mV at the
other two corners.

Output range of the top cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The core's swing rows run on ``ota1_core`` with its bias lines fed from ideal
currents into kit diodes. The integrator uses ``ota1`` with its own bias
generator, so the ``swing`` bench repeats the test on the top cell. It is the
``ac`` bench's circuit (the same template part, ``_top_open_loop.j2``), with
the DC servo set in turn to hold the outputs balanced (case 0), ``outn`` 0.4 V
above ``outp`` (case 1) and ``outp`` 0.4 V above ``outn`` (case 2). At each it
prints the gain at 1 Hz, ``ft`` and the output common mode less ``vcm``. The
0.4 V is twice ``range_v`` of the design file, the first integrator's range
from the modulator model.

.. list-table:: ``swing`` on the extracted ``ota1`` (the sign-off runs of ``make signoff`` on 2026-12-25)
   :header-rows: 1

   * - case
     - gain, balanced (dB)
     - gain, ``outn`` high (dB)
     - gain, ``outp`` high (dB)
     - common mode less ``vcm``, balanced (mV)
     - the same, ``outn`` high (mV)
     - the same, ``outp`` high (mV)
   * - tt_1v20_27c
     - 73.3
     - 45.0
     - 44.9
     - +31.3
     - +144.7
     - +145.1
   * - ss_1v08_125c
     - 68.2
     - 37.4
     - 37.3
     - +34.4
     - +106.5
     - +107.1
   * - ff_1v32_m40c
     - 75.7
     - 54.2
     - 54.0
     - +29.7
     - +166.1
     - +166.5
   * - ss, 1.08 V, -40 °C
     - 71.6
     - 49.2
     - 48.7
     - +6.9
     - +93.5
     - +95.8
   * - ff, 1.08 V, 125 °C
     - 67.3
     - 35.0
     - 34.9
     - +42.3
     - +120.2
     - +120.8

The rows ``cm_balanced`` (the common mode within 15 mV of ``vcm`` with
balanced outputs), ``gain_swing_high`` and ``gain_swing_low`` (60 dB) and
``cm_swing_high`` and ``cm_swing_low`` (15 mV) hold the bench at the three
corners. The ``_crossings`` copies run at -40 °C and 125 °C and at 1.08 V and
1.32 V at every corner, the same grid as the core's. None of these is met. With
balanced outputs the block's common mode sits 30 to 35 mV above ``vcm`` at the
corners, and with the outputs 0.4 V apart it rises 93 to 167 mV above it in
every case, while the gain falls to 34.9 to 58.9 dB. The core alone, with its
outputs 0.4 V apart, reads -88.7 to +132.7 mV and 28.6 to 66.2 dB in the same
cases. At ss_1v08_125c the core's common mode falls 47 mV below ``vcm`` at the
range's ends while the block's rises 107 mV above it. Apart from the wiring between the cells and the ``ac``
load's 1 mΩ series resistors, the two benches differ only in where the bias
lines come from, so once the CMFB leaves its linear range the bias generator's
currents, and not the output stage alone, decide where the common mode goes. The core
redesign must therefore be judged on the top cell, and these rows do so.

Two second readings hold the bench to the others in every ``make test``.
``easystart-sizer agreement`` reads the sign-off run at tt and fails when the
balanced gain of ``swing`` lies more than 0.5 dB from ``gain_db`` of ``ac``, the
same circuit, or its common mode more than 10 mV from ``out_cm_v`` of the
``integrator`` bench. At ac35d4c they agreed within 4e-5 dB and 0.75 mV.
``tests/test_compare.py`` holds a case just past each tolerance, in both
directions, and fails on a missing log, a missing figure and a garbled one.

Settling under mismatch
~~~~~~~~~~~~~~~~~~~~~~~

The ``settle`` row of the specification runs at the corners only. The project
row ``settle_mismatch`` holds ``settle_ns`` to the same 100 ns over the 20
mismatch samples that ``i_active_mismatch`` already runs, so it adds no run.
It is not met. In the sign-off runs of ``make signoff`` on 2026-12-25 the
samples settle in 51.4 to 117.0 ns, and three of them take longer than 100 ns.

.. list-table:: Samples over 100 ns (the sign-off runs of ``make signoff`` on 2026-12-25, fixed seeds of ``signoff``)
   :header-rows: 1

   * - sample
     - ``settle_ns``
     - ``recovery_ns``
   * - 3
     - 113.7
     - 142.6
   * - 14
     - 104.1
     - 95.4
   * - 17
     - 117.0
     - 158.8

Samples 3 and 17 are two of the three slowest in ``cm_recovery_mismatch`` as
well (Common-mode recovery), so the common-mode loop is the shared weak point.
Mismatch also makes the two sides unequal, and a common-mode swing then turns
into a differential error as it did on the earlier, asymmetric layout (The first
integrator). Which device's mismatch moves it most has not been simulated.

Start of the held steps
~~~~~~~~~~~~~~~~~~~~~~~

In the sampling phase the summing nodes float and hang on the outputs through
``ci``, so they follow the outputs' common mode. In a clocked integrator the
sampling capacitors' right plates return to ``vcmi`` in every sampling phase
and pull the summing nodes back within a few periods. A held step that starts
from ``.ic`` values with the outputs at ``vdd/2`` does not get there. The block
holds its outputs about 130 mV above ``vcm`` at the range's ends (Output range
of the top cell), the release lifts the floating summing nodes by as much, and
the step then starts with the input pair 0.13 V above ``vcmi``. On the
extraction of 709f8e7 at tt that start read 78.1 ns for step 5, against
104.9 ns from the start below.

Each of the three starts (0 and ±0.4 V) is therefore preset in two short runs
with the steps' drive at zero. The first lets the outputs go from
``vdd/2 ± start/2``, with the summing nodes at ``vcmi``, for 0.4 µs and takes the
change of the output common mode as ``cm_shift``. The second lets them go from
``vdd/2 + cm_shift`` for 0.1 µs and adds its own change, which is about 9 mV at
the ends, because the output common mode depends on where the summing nodes sit.
Each held step then starts by ``.ic`` with the outputs at
``vdd/2 + cm_shift ± start/2`` and the summing nodes at ``vcmi``, and idles
0.1 µs before ``phi1`` falls. On the extraction of 709f8e7 at tt the summing
nodes then sat at 300.0 to 300.1 mV when the steps started. A variant of the
deck that ran sixteen clocked periods of zero steps before each held step, in
place of the presets, was run once at tt on the same extraction and not kept.
Its summing nodes sat at 297.9 mV, and steps 3 and 5 read 95.73 and 105.05 ns
against 95.70 and 104.90 ns from the presets. With four clocked periods they
sat at 331.7 mV and step 5 read 101.6 ns, so a short clocked history is not
enough. The six preset runs cost about as much as the shorter idle saves. On the
extraction of the symmetric core (Layout) the deck at tt took 36.4 CPU seconds,
against 34.3 s for the deck of 709f8e7 (ngspice on one core, 2026-12-25).

A step that starts from a common mode still on its way carries that motion into
its settling. Each step records the output common mode, and the post script
takes its peak-to-peak change over the 50 ns before ``phi1`` falls
(``start_drift_N_mv``). Above 1 mV the step gives no settling figure, and
neither does the worst step, so ``settle`` and ``settle_mismatch`` read no
value and fail rather than take a figure from an unsettled start. The 1 mV is
the band of the recovery row below, 1% of a 0.1 V disturbance of the common
mode. The project rows ``integrator_start`` and ``integrator_start_mismatch``
hold ``start_drift_mv`` to it at the three corners and over the 20 samples that
the bench runs anyway. In the clocked variant above the change over those 50 ns
was 1.2 to 1.4 mV, the recovery from the last clock edges, so that variant
would have given no settling figure.

Common-mode recovery
~~~~~~~~~~~~~~~~~~~~

The ``recovery`` bench disturbs the common mode of the extracted ``ota1``, with
its own bias generator, and reads how fast the loop takes it back. The block
sits in the integration phase without switches: ``ci`` from each output to
the opposite input, ``cs`` from each input to a fixed level, and ``cl`` on each
output, as in the ``integrator`` bench. A resistor of 1 GΩ across each ``ci``
and another from each input to a level of 2·``vcmi`` - ``vdd``/2 set the DC
operating point with the outputs at twice the offset. Their corner lies near
150 Hz, far below the loop. From that settled state a 2 ns current pulse into
each output pushes both together, with the charge that lifts ``cl`` plus
``ci`` in series with ``cs`` by 0.1 V. The block's own output capacitance takes
part of it, so the push reads 78 to 93 mV over the corners. One run pushes up
and one down.

The post script reads the time from the start of the push until the common
mode stays within 1% of the push of its final value (the average over the
last 50 ns of the 500 ns after the push), and the overshoot past the final
value as a share of the push. A push that never comes back, or one from a
common mode that moved by more than 1 mV in the 50 ns before it, gives no
value. ``tests/test_recovery.py`` holds a case just past the limit, both
directions, the worst push and overshoot in either order, a recorded run that
never recovers and one that does, and missing and garbled records.

The limit comes from the ``settle`` row. A step slews first, and the common
mode rises while it slews (104 mV during step 1 at tt, Stretch rows). On the
signed-off block at tt the largest step, step 5, reaches 90% of its size
31.9 ns after the half period starts (the default-solver run at tt below). If
the differential settling is not to wait for the common mode, the loop must
bring it back within the band before the row's 100 ns, so it has
100 - 32 = 68 ns from the end of the slew. The bench's push is over within
2 ns, so the project rows ``cm_recovery`` (three corners) and
``cm_recovery_mismatch`` (20 samples at tt) hold its worst push to 68 ns.
The band of 1% of the push, about 1 mV, takes in the loop's own ring, while the
tail of 0.1 to 0.3 mV that the bias lines leave for a few hundred ns stays
out of it.

The bench also reads the loop's unity-gain frequency. With 1 A of AC current
into each output the common-mode impedance is flat below the loop's unity gain
and falls above it, so the frequency where it is 3 dB under its value at
10 kHz is the unity-gain frequency (``cm_loop_mhz``). A loop of one pole at
that frequency brings the common mode back within 1% in
ln(100)/(2π·``cm_loop_mhz``), which the bench prints as
``recovery_estimate_ns``. At tt the loop reads 13.6 MHz, a time constant of
11.7 ns, close to the 12.8 ns of the hand estimate above (Common mode after
power-up), and the estimate is 54.0 ns. The push down returns in 53.9 ns. The
push up reads 81.8 ns, because it ends on an undershoot of 1.3% that hangs just
outside the band. ``easystart-sizer agreement`` holds the push down within
30% of the estimate in every ``make test``. The estimate holds only for a loop of
one pole. Attempt 5's loop has two stages, and its common-mode impedance rises
before it falls, so on its schematic the bench reads 715 to 1479 MHz
(``make study-cmloop``), a figure that means nothing there.

.. list-table:: ``recovery`` on the extracted ``ota1`` (the sign-off runs of ``make signoff`` on 2026-12-25)
   :header-rows: 1

   * - corner
     - push up (mV)
     - up (ns)
     - down (ns)
     - overshoot (%)
     - ``cm_loop_mhz``
     - estimate (ns)
   * - tt_1v20_27c
     - 86.5
     - 81.8
     - 53.9
     - 1.3
     - 13.6
     - 54.0
   * - ss_1v08_125c
     - 79.6
     - 96.4
     - 100.1
     - 0.2
     - 7.9
     - 92.9
   * - ff_1v32_m40c
     - 94.5
     - 69.9
     - 58.3
     - 4.0
     - 21.6
     - 34.0

Neither row is met. The block's loop is slowest at ss_1v08_125c, where it
follows the one-pole estimate, and at ff_1v32_m40c its faster loop rings
(4.0% overshoot) and comes back later than the estimate. Over the 20 samples at
tt the worst push takes 51.4 to 169.9 ns, 14 of them over 68 ns, and the four
over 100 ns are samples 3, 6, 12 and 17. The rows stay on ``signoff/pending``.

Current at the hot crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias generator draws most at ss with best-case resistors and capacitors,
1.08 V and 125 °C (doc/bias_gen.rst), a crossing that no corner of the
specification holds. ``make study-hot`` runs the ``integrator`` bench on the
extracted top there, as a corner of the study's own that stays out of the
sign-off configuration, once at the corner and over 20 samples. In ``make
study-hot`` on 2026-12-24 with the 0.4 µs idle the signed-off block draws
47.6 µA there, 1.238
times its 38.5 µA at tt, and 43.6 to 50.9 µA over the samples, all under the
60 µA of ``i_active``. Settling reads 53.1 ns, and 49.7 to 115.4 ns over the
samples, two of them over 100 ns.

The same factor sets a bound on a redesign's current. Its extracted typical
total times 1.238, plus the spread that mismatch adds at tt (42.1 - 38.5 =
3.7 µA on the signed-off block), must stay under 60 µA, so the typical total
may be at most 60/1.238 - 3.7 = 44.8 µA, unless ``make study-hot`` on that
redesign reads under 60 µA. Attempt 5 drew 47.0 to 52.9 µA at the three
corners on its schematic, above that bound, so it would have had to show the
crossing.

The tail fault
~~~~~~~~~~~~~~

``tests/faults/tail_missized.patch`` leaves ``mptail`` 6 of its 25 fingers in
``netlist/ota1_core.spice`` and ``layout/ota1_core.tcl``. On a patched copy at
tt on the schematic (``signoff sim signoff/ota1.toml ac --schematic --corner
tt_1v20_27c --samples 0`` and the same for ``integrator``) ``ft_mhz`` fell to
17.1 MHz and the gain to 11.0 dB, because the sinks now take more than the
pair and the PMOS sources can give, and the outputs sit at 0.13 V. The
integrator stepped by 0.131 V of 0.2 V from the middle and settled in 303 ns,
by 0.203 V of 0.4 V in the largest steps (233 ns), and by 0.070 V of 0.2 V
in steps 3 and 4, less than half, which reads as the whole held phase,
1000 ns in that form of the bench (held phases of 1 µs, at 5a65a00). On the
extracted copy (``signoff sim signoff/ota1.toml integrator --samples 0``) the
outputs sit at 0.06 to 0.08 V and no step reaches half its size, so
``settle_ns`` reads the whole held phase at every corner. The two
``[[fault]]`` entries, ``tail_missized`` on ``spec:ft`` and
``tail_missized_settle`` on ``spec:settle``, were caught in the sign-off run
of ``.ci/run`` at e9e839e.

Simulation budget (DR6)
~~~~~~~~~~~~~~~~~~~~~~~

The wake bench simulates 48.7 µs in all (4 µs of reference, 32.2 µs cycled and
five partial runs of 2.5 µs) with steps of at most 20 ns. On the extracted
netlist at tt at the first sizes ngspice took 46.7 CPU seconds, about 0.96 CPU
seconds per simulated µs. The integrator bench simulates 8.55 µs a run (the
clocked 2.25 µs and six held steps of 1.05 µs) with steps of at most 2 ns at
``reltol`` of 1e-4. On the extracted netlist at tt ngspice took 72 CPU seconds
(``/usr/bin/time`` on one core, on the deck of e9e839e), about 8.4 CPU seconds
per simulated µs, of which 14 s went into a plain operating point that failed
its gmin and source stepping and ended in ngspice's transient fallback. The
deck now reads its times from a 1 ns transient that starts from the ``.ic``
values, and takes 58 CPU seconds, 6.8 CPU seconds per µs, with the same
figures. The first form, with 1 µs held phases and the default ``reltol``,
took 69 CPU seconds for 11.9 µs. The ``ac`` bench takes 4.1
CPU seconds a run. The ``swing`` bench, three operating points and three AC
runs, took 5.6 CPU seconds at tt (ngspice on one core on the deck of the
sign-off run at ac35d4c, where ``ac`` took 3.6), and the sign-off run runs it
15 times, at the three corners and the twelve crossing cases. The sign-off run runs ``wake`` and ``integrator`` at three
corners and 20 mismatch samples, ``ac`` at three corners and 30 samples, and
each fault entry at the three corners.

Every bench now runs with ngspice's KLU solver, which the sign-off
configuration sets (``[spice] options = "klu"``). On the extracted top at tt
the ``integrator`` deck took 29.1 CPU seconds with KLU against 67.4 s with the
default solver (ngspice on an otherwise idle core, the deck of the sign-off run
of ``make signoff`` on 2026-12-24), and
``make solver`` holds every figure that the deck prints, and its step
waveforms, equal within the precision these notes print them at: 0.05 ns,
0.05 µA and 0.05 mV, and 0.05 mV at every point of a waveform. The two runs
take their time steps at different instants, so the KLU run is read between
its samples to third order where it bends smoothly and along straight lines at
the phases' corners. Read along straight lines, the output common mode of the
second step, settling with samples 2 ns apart, lay 76.9 µV from the rerun on
the clean clone's extraction at 642b6af, where every figure agreed; read to
third order it lies 4.7 µV away (``.ci/run`` of 2026-12-25).
``tests/test_solver.py`` holds a case just past each tolerance, that case of
the common mode, a missing run, a missing or garbled figure and a deck without
KLU. Six decks do not run
under KLU. On the extracted top the ``wake`` deck at tt had not finished after
400 CPU seconds against 24 s with Sparse 1.3, ``ramp`` ran past 3 CPU minutes
against about 15 s, and one ``swing`` case fell through gmin and source
stepping into a transient operating point. On one extraction of the core,
``core_ac`` at ff_1v32_m40c fell through to ngspice's transient fallback under
KLU even with the shunt below and ran for over 20 minutes, where Sparse 1.3 took
15 CPU seconds. These decks, and ``core_swing``, keep Sparse 1.3 on their own
``.options`` line, so the plan's KLU for every bench is not met for them. On that
extraction Sparse and KLU agreed within 0.002 dB, 0.001 MHz and 0.03 mV in
``core_ac`` and ``core_swing`` at the three corners, where KLU found its
operating point (session runs of the sign-off run's decks, 2026-12-25).
On one of 16 extractions of the top cell, ``ac`` at
ff_1v32_m40c fell through gmin and source stepping into the transient fallback
under KLU and had not finished after 339 seconds, where Sparse 1.3 or the shunt
alone took 4 to 6 seconds (session runs of the sign-off run's deck, 2026-12-25),
so ``ac`` keeps Sparse 1.3 too, with the shunt below.

The ``ramp`` deck also runs at ``reltol`` 1e-4. At the default the fast
ramp at tt on the extraction of ``.ci/run`` at 852c805 ended in a time step
too small and read stuck, so ``startup_ramp`` gave no value and that run
failed, while ``reltol`` 1e-4, or steps of at most 20 ns, read it starting at
all three corners of that extraction. The ``wake`` deck runs at ``reltol``
1e-4 too. On the symmetric core's extraction (Layout) the reference run of
sample 10 ended in a time step too small during its kick at the default, every
time it was run, and sample 15 found two operating points only through
ngspice's transient fallback. At 1e-4 all 23 runs of that extraction passed
twice, in environments that differed only in their length, with no fallback.
They took about a third longer (39 against 29 CPU seconds for sample 10), and
``t_wake_us`` moved by at most 21 ns and ``t_wake_partial_us`` by at most 52 ns
(session runs of the sign-off run's decks, 2026-12-25).

The core benches ``core_ac`` and ``core_swing`` and the top cell's ``ac`` and
``wake`` benches run with a 1 pS conductance from every node to ground (``.option
rshunt=1e12``). Extractions of the same layout number their nodes differently,
even two ``signoff run`` commands in one working tree. On the first, ``core_ac`` at
ff_1v32_m40c failed gmin and source stepping and ngspice's transient fallback
had not finished after 20 minutes. The same deck with a 1 fS shunt fell back
too and settled on an output common mode of 0.83 V against 0.675 V. With
1 pS every case of both benches on both extractions found its operating
point without the fallback, and the two extractions agreed within 0.01 mV and
0.01 dB (``signoff sim signoff/ota1.toml core_ac core_swing``, 2026-12-24). Against
the working tree's run without the shunt the figures moved by at most 0.72 mV and
0.40 dB, except at tt, -40 °C and both supplies, where that run had fallen back
too: there the high-output common mode read 155.8 against 102.6 mV at 1.32 V.
On the extraction of the symmetric core (Layout) a partial run of ``wake`` at
ff_1v32_m40c found no operating point without the shunt, and with it the deck
gave every figure. On the signed-off block's extraction the shunt moved
``t_wake_us`` by 15, 0 and 20 ns at the three corners and ``t_wake_partial_us``
by at most 19 ns (session runs of the sign-off run's decks, 2026-12-25). On
the other 15 of the 16 extractions of the top cell above, the ``ac`` deck with
the shunt and Sparse 1.3 moved its figures against KLU without the shunt by at
most 0.006 dB in gain, 0.02 MHz in ft, 0.06 MHz in the ft without the
integrating capacitors, 0.01 degrees in phase margin and 0.13 mV in the output
common mode, over the three corners of 15 extractions and the 30 mismatch
samples of eight of them (287 pairs of runs). A run
took 3.9 seconds on average against 3.1 (eight runs at a time on eight cores).
On five of those extractions the ``integrator``, ``wake`` and ``recovery``
decks of a sign-off run at 87d389d all finished at the three corners and 20
samples (345 runs). One operating point, of ``wake`` in sample 4 on one
extraction, came through ngspice's transient fallback, and its
``t_wake_first_s`` agreed with the other extractions' within 0.002 ns.
The other benches of the top cell keep no shunt, and ``off`` must not take one,
because the shunts would draw about a nanoampere from ``vdd``.

The ``recovery`` bench simulates two runs of 600 ns after an operating point
and an AC run. It takes 7.7 CPU seconds a run at tt with KLU (ngspice on an
otherwise idle core) and runs 23 times (three corners and 20 samples), about
180 CPU seconds in all, 90 s on two cores.

.. list-table:: Stages of ``.ci/run`` on a clean clone pinned to two cores (``taskset -c 0,1``), before and after the ``swing`` bench, and before and after KLU with the ``recovery`` bench
   :header-rows: 1

   * - stage
     - e9e839e (s)
     - 325642e (s)
     - 852c805 (s)
     - 433ce27 (s)
   * - apt and Python packages
     - 24
     - 17
     - 22
     - 22
   * - gm/ID tables
     - 108
     - 96
     - 110
     - 118
   * - unit tests
     - 63
     - 52
     - 70
     - 75
   * - documents
     - 0
     - 0
     - 1
     - 0
   * - sizes and views into ``build/gen``
     - 15
     - 13
     - 15
     - 23
   * - ``make compare``
     - 2
     - 1
     - 2
     - 4
   * - Magic layout and extra GDS layers
     - 10
     - 9
     - 14
     - 13
   * - ``signoff run``: DRC, LVS, extraction and ``rebuilt``
     - 19
     - 21
     - 23
     - 24
   * - ``signoff run``: the rows at three corners and mismatch
     - 1,372
     - 1,216
     - 1,395
     - 925
   * - ``signoff run``: four fault entries
     - 242
     - 235
     - 318
     - 151
   * - ``easystart-sizer agreement``
     - 0
     - 0
     - not run
     - 1
   * - ``make solver``
     - not run
     - not run
     - not run
     - 62
   * - whole run
     - 1,837
     - 1,640
     - not printed
     - not printed

KLU took the rows stage from 1,395 s at 852c805 to 925 s at 433ce27 and the
fault entries from 318 s to 151 s, 637 s less on two cores, although 433ce27
also runs the ``recovery`` bench (about 90 s on two cores) and the longer
idle. Neither run printed a total. At 852c805 the ``ramp`` deck at tt ended in a
time step too small, so ``startup_ramp`` had no value and the sign-off run
failed. At 433ce27 ``make solver`` failed, because steps 3 and 5 start from the
same state and the two solvers named different ones as the step with the
largest start drift. The post script no longer names that step.

At 325642e, with the ``swing`` bench and its 15 runs, the whole run took
1640 s, 27.3 minutes, within the 40 minutes that the project allows on two
cores. The ``swing`` runs of that sign-off run took 103 CPU seconds in all when
rerun one after another on one core, about 52 s on two cores, yet the rows
stage took 156 s less than at e9e839e, so the stage times of two runs on this
machine can differ by more than a new bench costs. At e9e839e the whole run took
1837 s, and at 5a65a00, with the integrator's first form, 1773 s, with 1277 s
for the rows and 263 s for the fault entries. Before the top cell's ``ac`` and
``integrator`` benches the whole run took 622 s (``.ci/run`` on a clean clone
at 8ded4c5, 2026-12-23).

Open items
----------

The first integrator's outputs reach 0.195 V from ``vcm`` on each side (second
design review, case 4, and the modulator model above). ``core_swing`` holds the
outputs 0.4 V apart with the servo and reads the gain and the output common
mode. The project rows ``core_gain_swing_high`` and ``core_gain_swing_low``
(60 dB) hold it at the three corners, and ``core_cm_swing_high`` and
``core_cm_swing_low`` keep the common mode within 15 mV of ``vcm``, the
headroom margin that the sizer keeps on every output device. A copy of each
(``_crossings``) runs at -40 °C and 125 °C and at 1.08 V and 1.32 V at every
corner, so the slow-cold crossing (ss, 1.08 V, -40 °C) and the fast-hot one (ff,
1.08 V, 125 °C) are rows too. None of the eight is met. They stand on
``signoff/pending`` as plain unmet rows with their figures. They were marked out
of reach after the three attempts below, but none of those went through the
sizer or the layout, and the attempts themselves name what is missing, so the
core redesign must try that first. The top cell's own swing rows (Output range
of the top cell) are pending in the same way.

.. list-table:: ``core_swing`` on the RC-extracted core (the sign-off run of ``.ci/run`` at 5a65a00)
   :header-rows: 1

   * - case
     - gain, ``outn`` high (dB)
     - gain, ``outp`` high (dB)
     - common mode less ``vcm`` (mV)
   * - tt_1v20_27c
     - 57.1
     - 58.9
     - +58, +48
   * - ss_1v08_125c
     - 29.2
     - 29.1
     - -41, -42
   * - ff_1v32_m40c
     - 61.4
     - 61.6
     - +142, +140
   * - ss, 1.08 V, -40 °C
     - 33.5
     - 32.9
     - -78, -80
   * - ff, 1.08 V, 125 °C
     - 43.4
     - 44.0
     - +55, +51

Of the three corners only ff_1v32_m40c reaches 60 dB. Of the twelve crossing
cases of each gain row, nine fall short, and eleven of the twelve of each
common-mode row lie outside 15 mV. Before 5a65a00 the same bench gave 47.8 and
48.7 dB and a common mode of +26 and +22 mV at ss_1v08_125c (``signoff run`` on
2026-12-23 at c88d66d).

The cause was found device by device on the core before 5a65a00, when the
sizer's range check and ``core_op`` agreed that at ss_1v08_125c the PMOS
cascode on the high output and the NMOS cascode on the low one leave
saturation. At 5a65a00 the sizer finds no operating point at the ends of the
range (table of the headroom check), and ``core_op`` on the schematic
(``signoff sim signoff/ota1.toml core_op --schematic --samples 0`` at 5a65a00)
puts ``mpcasp`` at -90 mV, ``mncasn`` at -307 mV and the booster load
``mpboostn`` at -39 mV with ``outp`` at the top end at ss_1v08_125c. At -40 °C
the boosters hold the folding nodes at their own ``vgs``, 0.38 V at ss and
1.08 V in the ``core_op`` run at -40 °C, so the low output's NMOS cascode has
almost no ``vds`` (-308 mV of margin at the top end), and each half of the
differential-difference CMFB is fully steered with 0.2 V between an output and
``vcm``. The common mode is then set by the current balance alone, and over the
crossings it lies between 80 mV below and 142 mV above ``vcm``.

Three attempts were made on the schematic at ss and 1.08 V (``make
study-swing``), on the core as it was before 5a65a00. The first is that core as
built. The second regulates each NMOS cascode with a common-gate device whose
source is the folding node and whose gate is a line from a long diode, with its
drain current mirrored onto the cascode gate. That holds the folding nodes at
0.12 V at -40 °C and 0.20 V at 125 °C, but the common mode rises by 95 to 233
mV, because the share that the CMFB must steer now moves with temperature. The
third widened the PMOS cascodes and moved the fixed and steered shares of the
PMOS sources. One set of sizes gives 74.9 dB at -40 °C and 23.2 dB at 125 °C,
another 57.9 dB at 125 °C and 39.0 dB at -40 °C. With a behavioural common-mode
loop in place of the CMFB (an analysis bound, never a design) the same output
stage gives 74.9 dB and 60.8 dB. So the output stage can hold the range at ss
and 1.08 V, and what is missing is a CMFB whose sensor stays linear with 0.2 V
between an output and ``vcm`` and whose steering covers the temperature range.
These attempts did not go through the sizer or the layout, and the signed-off
core is still the one of the table above.

A fourth attempt (``make study-cmfb``, recorded in
``study/cmfb/attempt_4.txt``) tried that CMFB on the schematic of the whole
block, with its own bias generator. It keeps the common-gate boosters and
steers every PMOS source from the CMFB, with no fixed share. The CMFB pair sees
``outp``, ``outn`` and ``vcm`` lifted about 0.12 V by a ``pbias`` current
through a poly resistor, so the low output stays high enough for an NMOS gate at
ss, 1.08 V and -40 °C. Its mirror load makes its output a high-impedance node,
compensated by a capacitor and a nulling resistor to each output. The study's
``bias_gen`` draws the ``pcas`` diode 7.2 µm wide. In its last variant
(``signoff sim study/cmfb/ota1.toml`` on the schematic, 2026-12-23 at 3b8719e),
the gain with the outputs 0.4 V apart is at least 61.7 dB at every corner and
crossing. The balanced common mode sits +1.6 to +2.3 mV from ``vcm``, ``ft`` is
35.1 MHz at ss_1v08_125c, and the ``wake`` row is met. Two things are still
missed. At the low end of the range, cold, the common mode falls 15 to 25 mV
under ``vcm`` (3 of the top cell's 12 crossing cases and 5 of the core's). And
``settle_ns`` reads 86.6 to 119.1 ns at the corners and up to 141.9 ns under
mismatch, since the high-gain common-mode loop settles in hundreds of
nanoseconds. The variants before it show the trade: with the full CMFB tail the
common mode held -8.6 mV, but the loop oscillated under the integrator's load,
and larger compensation capacitors cost ``ft``. This attempt did not go through
the sizer or the layout either.

A fifth attempt (``make study-cmfb5``, recorded in
``study/cmfb/attempt_5.txt``) is the first through the sizer and the layout.
Its design file, ``study/cmfb/design_5.toml``, states the topology of attempt 4
as ``booster = "common_gate"`` and ``cmfb = "shifted_mirror"``, and the sizer
solves it with a model of its own (``src/easystart_sizer/common_gate.py``). Three
changes came out of the sizer's range check. A resistor over the ``vbg`` diode
sets the folding nodes, and the diode runs at the boosters' gm/ID and length, so
both ``vgs`` track and the folding nodes sit at 0.15 V at -40 °C and 0.17 V at
125 °C (ss, 1.08 V). The ``nbias`` line is two fingers wide, which lowers the
sinks' ``vdsat``. And the sinks carry 21 µA against the tail's 22 µA, so that
each cascode keeps about a quarter of the sink's current and a bias generator a
few percent off still leaves it enough. The sizer then finds every device
within 15 mV at both ends of the range at both headroom corners, with
``range_check = "stop"``, and ``make compare`` on its views holds every figure
within its tolerance, including the range ends' gain and common mode against
``core_swing``.

On the schematic of the whole block (``signoff sim`` on 2026-12-23) this core
meets every binding row of the specification and every project row, the swing
rows included: the gain with the outputs 0.4 V apart is at least 60.2 dB over
the top cell's crossing grid, the common mode stays within -4.3 to +1.7 mV,
``settle_ns`` reads 91.2 ns at ss_1v08_125c and at most 88.1 ns over 20
mismatch samples. Its layout is clean in DRC, LVS and extraction. On the
extracted block it is not: when the integrator bench lets go of its starting
hold the common mode rises to 1.12 V, and the common-mode loop rings for about
400 ns, past the first step, so ``settle_ns`` reads 204.8 to 549.7 ns at the corners,
``ft`` falls to 30.5 MHz at ss_1v08_125c and the wake takes 2.30 µs. The top
cell's swing rows hold on the extraction, but the core alone puts its common
mode 142.6 mV under ``vcm`` at one end of the range at ff_1v32_m40c. It would
turn met rows into misses, so the signed-off core is still the one described
above. The study names the next step, a common-mode loop that recovers within
a few tens of nanoseconds.

.. list-table:: The signed-off core against attempt 5, worst case of each row (signed-off core: the sign-off run of ``.ci/run`` at 4ec9cbe; attempt 5 on the schematic: ``signoff sim`` on 2026-12-23; attempt 5 extracted: ``make study-cmfb5`` at 4ec9cbe)
   :header-rows: 1

   * - row (limit)
     - signed-off core, extracted
     - attempt 5, schematic
     - attempt 5, extracted
   * - ``i_active``, ``i_active_mismatch`` (60 µA)
     - 41.1, 42.1 µA
     - 52.9, 57.6 µA
     - 48.2, 50.7 µA
   * - ``ft``, ``ft_mismatch`` (30 MHz)
     - 39.2, 54.9 MHz
     - 36.0, 48.5 MHz
     - 30.5, 40.3 MHz
   * - ``gain`` (60 dB), ``gain_stretch`` (70 dB)
     - 68.1 dB
     - 63.5 dB
     - 63.8 dB
   * - ``settle`` (100 ns)
     - 89.6 ns
     - 91.2 ns
     - 549.7 ns
   * - ``settle_mismatch`` (100 ns)
     - 125.2 ns
     - 88.1 ns
     - 600 ns (the bench's ceiling)
   * - ``wake`` (2 µs)
     - 1.11 µs
     - 1.80 µs
     - 2.30 µs
   * - ``core_gain_swing_*`` (60 dB)
     - 29.1 dB
     - 61.3 dB
     - 61.3 dB
   * - ``core_cm_swing_*`` (15 mV)
     - +142 mV at ff_1v32_m40c
     - -4.8 mV
     - -142.6 mV at ff_1v32_m40c
   * - ``gain_swing_*_crossings`` (60 dB)
     - 34.4 dB
     - 60.2 dB
     - 60.3 dB
   * - ``cm_swing_*_crossings`` (15 mV)
     - 170 mV
     - -4.3 mV
     - 11.6 mV
   * - ``cm_balanced`` (15 mV)
     - 35.9 mV
     - 3.0 mV
     - 7.7 mV

A sixth attempt (``make study-cmloop``, recorded in
``study/cmfb/attempt_6.txt``) looks at attempt 5's common-mode loop on the
schematic, with the recovery bench (Common-mode recovery), and did not go
through the sizer or the layout. Attempt 5 already misses the recovery rows on
the schematic: 276.1 to 313.3 ns at the corners, with an overshoot of 41 to
50%. Its CMFB is a mirror-loaded amplifier, so the loop has two stages. An
estimate from their gate area, not simulated, puts several hundred fF of the 46
µm steered sources on ``cmc``, and beside that the compensation capacitors to
the outputs are too small to split the two poles. Fourteen hand variants of the
core netlist, each a sed script in ``study/cmfb/cmloop.txt`` beside attempt 5
itself, show the trade:

- Larger Miller capacitors shorten the recovery to 88.7 ns at best. They also
  load each output, since ``cmc`` is a virtual ground for the differential
  signal, so ``ft`` at ss_1v08_125c falls from 36.0 to 25 MHz.
- With ``cmc`` a diode node and short steered sources, the loop has one stage.
  The best variants recover in 47 to 67 ns at the three corners, ``ft`` rises
  to 39 MHz and ``settle_fine`` reads 93 to 94 ns at tt. But the common mode
  is then the CMFB's current error over its transconductance. It moves by 20 to
  49 mV between ss and ff, and by 8 mV only in a variant that sits 67 to 75 mV
  high.

- The best one-stage variant, ``diode_stack``, has CMFB tails of two devices
  in series. At the three corners it meets ``cm_recovery`` (52.5 to
  61.9 ns), ``cm_balanced`` and the top cell's ``cm_swing`` rows, and over
  20 samples ``settle_mismatch`` (62.0 to 79.0 ns). It misses the common mode
  at the crossings (-83.1 to +40.3 mV on the top cell), the gain at the
  range's ends at ss_1v08_125c (59.5 dB), and ``cm_recovery_mismatch`` and
  ``i_active_mismatch`` in three samples each.
- Two variants add to it a slow path that integrates the CMFB's error on a
  MOS capacitor and trims the top current. With balanced outputs the common
  mode then stays within -11.5 to +3.0 mV over the whole crossing grid, but it
  still falls to -32.8 mV at the range's ends, where the CMFB's halves run
  out of linear range (an estimate from their tail current and degeneration,
  not simulated), and the wake fails at every corner, because the slow path
  starts from its power-down state. With steered sources 0.25 µm long the
  gain at the range's ends reaches 60.1 dB everywhere, and the recovery slows
  to 90 to 101 ns.

The crossings fail because the current that the steered sources must supply is
4.5 µA a side at ss, 1.08 V and -40 °C and 12.4 µA at ff, 1.32 V and 125 °C:
the sinks carry 10.0 to 12.5 times the ``nbias`` diode's current against a
drawn 12, because they sit at the folding node, 0.18 to 0.21 V, while the diode
sits at its own ``vgs``, 0.17 V at ff, 1.32 V and 125 °C and 0.35 V at ss, 1.08
V and -40 °C. A one-stage loop sets that current only by moving the common
mode, 19 to 27 mV for each µA. Attempt 5's loop has about 60 dB of gain at low
frequency and absorbs it, but with 23 degrees of phase margin at 9.8 MHz. No
variant meets the recovery rows and the common-mode rows at once, so none went
into the design file. The next attempt needs a loop as fast as ``diode_stack``
with the low-frequency gain of attempt 5: a steered current that tracks (one
line for the sinks and the CMFB's nominal current, its diode held at the
folding node's ``vds``; a session run that gave such a line to the sinks alone
made the crossings worse), or a slow second path of high gain with a sensor
that stays linear at the range's ends and a start that does not wait for it.
Either way the sizer must first model ``cmc`` as a diode node and predict the
common mode at every corner and crossing.

Attempt 7 (``make study-cmfb7``, recorded in ``study/cmfb/attempt_7.txt``) takes
the first lever through the sizer and the layout. ``cmc`` is a diode, cascoded
on ``pcas`` like the steered sources so that it sits at their ``vds``, and a
quarter-scale replica of one folding node (sink fingers on ``nbias``, half-tail
fingers on ``pbias``, held under ``vbg`` by its own common-gate device) sinks
its current, so the steered current tracks the sinks less the pair at every
corner. The CMFB halves add only what the replica misses. The sizer solves this
as the kind ``shifted_replica`` and predicts the common mode within 4 mV of the
schematic (0.6075 against 0.6062 V at tt_1v20_27c, -10.6 against -14.4 mV at
the range's ends at ss_1v08_m40c). On the schematic the top cell's swing rows
hold over the whole crossing grid (balanced +2.7 to +11.5 mV, -6.9 to +2.5 mV
at the range's ends, 60.6 dB at worst), the recovery takes 43.8 to 59.2 ns at
the corners and the settling 75.6 to 94.3 ns. The extraction loses that margin.
Its supply current is 7% lower than the schematic's, ``ft`` at ss_1v08_125c
falls from 36.0 to 30.1 MHz with about 100 fF of wiring on each output (the
straps and tracks of 64 µm of cascode width against 12 µm in the signed-off
core), and the
settling reads 113.8 to 154.6 ns, so ``settle`` misses at every corner and
``wake`` at ss_1v08_125c (2.09 µs). The signed-off core meets both, so it stays.
The sizer also reads the booster's signal-path pole 2.5 times too fast (92.5
against 37.8 MHz at tt), below ``ft``, and the extracted core benches found no
operating point before ngspice's transient fallback. Session runs on variants
of attempt 7 found two of the causes. The boosters' PMOS diode and mirror 0.5
µm long instead of 1 µm bring the extracted settling to 102.8 to 129.8 ns. The
rest is the common-mode loop, which on the extraction recovers in 93 to 106 ns
with up to 36% overshoot, because the wiring on ``cmc`` (about 110 fF) roughly
halves its diode's pole. Those are the next attempt's work.

Attempt 8 (``make study-cmfb8``, recorded in ``study/cmfb/attempt_8.txt``) is
the third attempt through the sizer and the layout. It keeps attempt 7's loop,
with the boosters' diode and mirror 0.5 µm long and the CMFB mirror and the
replica beside the ``cmc`` diode, and the layout generator now draws ``vss`` and
``vdd`` on 1 µm tracks (above). Before building it, the extracted integrator
netlist was rerun with the wiring capacitors of one group of nets at a time
removed. At ss_1v08_125c the worst step settles in 129.0 ns as extracted, in
85.8 ns without any wiring capacitor (82.3 ns on the schematic), and in 104.7
ns without the 22 to 25 fF on the boosters' diode nodes alone. No other group of
nets is worth more than 10 ns, so the loss is spread over the whole signal and
common-mode path. The ``vss`` wiring resistors cost 8 ns and 7% of the current.
On its extraction attempt 8 meets every swing row of the top cell, at the
range's ends and over the crossings (60.08 dB and -9.8 mV at worst), and
``cm_balanced`` (+8.1 mV at worst). The core's ``core_swing`` bench holds the
common mode within -13.0 mV over the corners and crossings, and its gain at the
range's ends reads 59.93 dB at ss_1v08_125c and 59.69 dB at worst over the
crossings. ``ft`` at ss_1v08_125c is 30.15 MHz, and
``settle`` is met at tt and ff (98.6 and 91.9 ns). It misses ``settle`` at
ss_1v08_125c (125.2 ns) and ``wake`` there (2.09 µs). The signed-off core meets
both, so attempt 8 does not replace it. At ss, 1.08 V and -40 °C its
extraction settles in 102.2 ns, and in 83.3 to 200.6 ns over 20 mismatch
samples, 12 of them over 100 ns (worst sample 18; ``signoff sim`` with
``--at temp=-40 --samples 20``). The wake's last line to settle is
``pcas``, which carries 40 PMOS cascode fingers from a 0.75 µA diode. With that
diode's current doubled, a rerun of the extracted bench reads 2.04 µs. The
record gives every figure with its run, the variants tried after the attempt
and the next step.

Two stretch rows of the specification are missed. A stretch row gates
nothing, and ``signoff help project`` says that a pending row under which
nothing fails must be removed, so a pending row cannot name one. Each therefore
has a binding project row on the same figure with the same limit, and
``signoff/pending`` lists those with their best figures. ``gain_stretch_binding``
(70 dB) reads 68.2 dB at ss_1v08_125c, and ``settle_fine_binding`` (0.01%)
reads 100.8 to 117.3 ns at the three corners against 100 ns (the sign-off runs
of ``make signoff`` on 2026-12-25). In a probe of step 1 at tt on the extracted
netlist at 5a65a00, which also recorded the common mode, the output common
mode rose by 104 mV during the slew and 100 ns after the step still sat
28 mV above where it started, close to the 24 mV of the new output. Meanwhile
the differential error stayed between 0.03% and 0.1% of the step from 70 to
100 ns after the step.

The ``settle_mismatch`` row (Settling under mismatch) and the top cell's
``cm_balanced`` row are pending as well, each with its worst figure and case,
and so are the recovery rows ``cm_recovery`` and ``cm_recovery_mismatch``
(Common-mode recovery), which the signed-off block misses at every corner and
in 14 of the 20 samples. The core redesign is judged by them and by the
integrator bench's start check. Two more things are not done as the plan
asks. The ``wake``, ``ramp``, ``swing``, ``core_ac`` and ``core_swing`` decks
do not run under KLU (Simulation budget), and nothing checks those decks against
the default solver, because they run with it.
