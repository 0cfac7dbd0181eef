bias_gen: switchable bias generator
===================================

``bias_gen`` supplies the three bias lines of ``ota1_core`` (``nbias``,
``pbias`` and ``pcas``). It is powered down with the core between
conversions, and it must restart from its zero-current state on every rising
edge of ``en``. Its current is designed to stay flat over temperature, so that
the block's supply current stays under the specification's 60 µA at the hot
corners with best-case resistors (design review DR9).

Reference
---------

The reference is threshold-referenced. The sense device ``mnsense`` (one
finger of 1 µm by 10 µm) holds its gate-source voltage across the resistor
``rref``, and the follower ``mnfollow`` carries the resistor's current up into
the PMOS diode ``mpdiode``. ``mpmirror`` copies that current back into the
sense device's drain, which closes the loop. The current is therefore
``vgs(mnsense)/rref``.

Both parts were chosen for their temperature behaviour. At 0.75 µA the long,
narrow sense device sits close to its zero-temperature-coefficient point. In
an operating point of one such device at tt its gate-source voltage was 0.416,
0.409 and 0.400 V at -40, 27 and 125 °C. The resistor is rppd, whose model
moves its sheet resistance by about 2% over the same range and by ±10% between
the resistor corners. A first version, tried outside the repository, used
rhigh and a 2 µm sense finger at L 1 µm. It was flat at tt too, because rhigh's
-2300 ppm/K cancelled the sense device's falling gate voltage, but it spread
from 0.66 to 1.69 times its typical current across the crossings of MOS and
resistor corners, because rhigh's corners are ±25%. The present design spreads
from 0.81 to 1.25 times (table below).

``rref`` is 21 rppd segments of 0.5 µm by 51 µm in series, about 550 kΩ. The
loop's two high-impedance nodes made it ring with the large resistor, so
``cnstart`` (0.15 pF) on ``nstart`` sets its dominant pole.

``mpdiode`` is drawn exactly like the core's PMOS sources (2 µm finger, L 1 µm),
so its gate is ``pbias`` and every PMOS finger on ``pbias`` carries the
reference current of about 0.75 µA. The core's NMOS sinks need 1.75 µA a
finger, which is 7/3 of that. The ``nbias`` diode ``mnnb`` (one finger) is fed
by two PMOS fingers in parallel (``mpnb``) and a stack of three in series
(``mpnbs1`` to ``mpnbs3``), which carries one third of a finger's current, so
the ratio is exact without a fractional finger. The PMOS cascode line ``pcas``
comes from a long PMOS diode ``mppc`` fed by two NMOS fingers in series on
``nbias`` (``mnpc1``, ``mnpc2``). The three diodes run at the current densities
of the bench diodes with which ``ota1_core`` was designed and signed off.

.. list-table:: Ports of ``bias_gen``
   :header-rows: 1

   * - port
     - type
     - description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V, one substrate ground
   * - ``en``
     - input
     - high enables the generator
   * - ``nbias``, ``pbias``, ``pcas``
     - output
     - bias lines of ``ota1_core``
   * - ``nref``, ``nstart``
     - output
     - the reference's own NMOS lines, brought out only so that the top cell
       can label them for the benches

Start-up and power-down
-----------------------

In the zero-current state every PMOS gate line sits at ``vdd`` and every NMOS
gate line at ``vss``. The start-up device ``mnstart`` is an NMOS diode from
``pbias`` down to ``nstart``. In the zero-current state it sees the whole
supply and pulls ``pbias`` down and ``nstart`` up, which turns the loop on.
Once the reference runs, ``pbias`` follows ``vdd`` while ``nstart`` is set by
the sense device. At the corners of the table below ``pbias`` lies 0 to 0.2 V
above ``nstart``, below the threshold of a 0.5 µm by 8 µm device. Its leakage is
listed in the table. It is well under a nanoampere at tt and at ss_1v08_125c,
1.5 nA at ff_1v32_m40c and 23 nA at ff, 1.08 V and 125 °C. At ff and 125 °C the
gap grows with the supply, so above 1.08 V the device conducts while the
reference runs and raises the reference current. The table holds only the
1.08 V case.

The header ``mphdr`` (two fingers of 2 µm, L 0.3 µm, gated by the inverted
``en``) cuts the generator from ``vdd``. Its drop of 4.6 mV at tt (``make
study-bias`` prints it) is a little over half the core header's 8.0 mV (``make
compare`` at 5a65a00), so the core's PMOS mirrors run slightly under their
diode's current, as they did against the bench diodes. No line is clamped while
``en`` is low. The lines and their storage capacitors float, so a short off time
leaves them near their live values.

.. list-table:: Storage and compensation capacitors (cap_cmim, top plate on the line)
   :header-rows: 1

   * - capacitor
     - line
     - bottom plate
     - value (pF)
     - branch current (µA)
     - limit, 0.5 pF a µA
   * - ``cnbias``
     - ``nbias``
     - ``vss``
     - 0.15
     - 1.75
     - 0.88
   * - ``cpbias``
     - ``pbias``
     - ``vdd``
     - 0.075
     - 0.75
     - 0.38
   * - ``cpcas``
     - ``pcas``
     - ``vdd``
     - 0.075
     - 0.88
     - 0.44
   * - ``cnstart``
     - ``nstart``
     - ``vss``
     - 0.15
     - 0.75
     - 0.38

The bottom plate of each capacitor goes to the rail that its line rests at in
the zero-current state, PMOS lines to ``vdd`` and NMOS lines to ``vss``. A
capacitor therefore holds no charge in that state, and a supply ramp carries
``pbias`` up with ``vdd`` rather than leaving it at 0 V, where it would start
the reference without the start-up device and hide a fault.

Layout
------

``layout/bias_gen.tcl`` draws the transistors in the same two rows as the core,
NMOS below and PMOS above, routed on Metal3 channel tracks. The 21 resistor
segments stand side by side to the left of the rows, joined end to end by Metal1
jumpers, so only ``nref`` and ``vss`` reach the tracks. The four capacitors form
a column further left, each plate led down on Metal4 to its net's track. The
cell is 5,640 µm², most of it the 52 µm tall resistor block. In the sign-off run
of ``.ci/run`` at 5a65a00 it passed ``drc``, ``lvs`` and ``pex`` with 296 fF of
extracted wiring. Magic writes rppd without the kit's EXTBlock layer, so
``mk/extblock.py`` adds it to the GDS over the resistor chain after Magic has
written it.

Bias current over temperature and resistor corner (DR9)
-------------------------------------------------------

``make study-bias`` runs an operating point of the whole top cell ``ota1`` on
the schematic, with its outputs held balanced by a DC servo, at the three
corners of the specification, at tt over temperature, and at the crossings of
ss and ff transistors at 1.08 V with best-case resistors at 125 °C and with
worst-case resistors at -40 °C. The reference current is that of ``mpdiode``,
and ``nbias`` that of ``mnnb``.

.. list-table:: ``make study-bias`` on the schematic at 5a65a00
   :header-rows: 1

   * - MOS
     - resistors
     - supply (V)
     - temperature (°C)
     - reference (µA)
     - ``nbias`` (µA)
     - ``bias_gen`` (µA)
     - ``ota1`` total (µA)
     - ``mnstart`` (nA)
   * - tt
     - typ
     - 1.2
     - 27
     - 0.736
     - 1.764
     - 4.11
     - 39.2
     - 0.004
   * - tt
     - typ
     - 1.2
     - -40
     - 0.759
     - 1.817
     - 4.20
     - 39.8
     - 0.000
   * - tt
     - typ
     - 1.2
     - 125
     - 0.708
     - 1.703
     - 4.01
     - 38.7
     - 8.8
   * - ss
     - wcs
     - 1.08
     - 125
     - 0.683
     - 1.626
     - 3.76
     - 36.3
     - 0.039
   * - ff
     - bcs
     - 1.32
     - -40
     - 0.777
     - 1.890
     - 4.44
     - 42.2
     - 1.5
   * - ss
     - bcs
     - 1.08
     - 125
     - 0.920
     - 2.185
     - 5.01
     - 48.5
     - 0.051
   * - ff
     - bcs
     - 1.08
     - 125
     - 0.742
     - 1.789
     - 4.22
     - 40.9
     - 22.7
   * - ss
     - wcs
     - 1.08
     - -40
     - 0.745
     - 1.756
     - 3.97
     - 37.7
     - 0.000
   * - ff
     - wcs
     - 1.08
     - -40
     - 0.594
     - 1.427
     - 3.32
     - 31.5
     - 0.000

At tt the reference current moves by +3% and -4% between -40 and 125 °C. The
widest spread is between ss transistors with best-case resistors at 125 °C
(1.25 times the typical current) and ff transistors with worst-case resistors at
-40 °C (0.81 times). The ratio of ``nbias`` to 7/3 of the reference current is
1.01 to 1.04 in every case.

Current budget
--------------

The worst case of the table, ss transistors with best-case resistors at 1.08 V
and 125 °C, is the one that the current budget carries. The core's share is
the total less the generator's.

.. list-table:: Supply current of ``ota1`` (``make study-bias`` at 5a65a00)
   :header-rows: 1

   * - part
     - tt, 1.2 V, 27 °C (µA)
     - ss, bcs, 1.08 V, 125 °C (µA)
   * - ``ota1_core``
     - 35.1
     - 43.5
   * - ``bias_gen``
     - 4.1
     - 5.0
   * - total, against 60 µA
     - 39.2
     - 48.5

The typical total stays under the plan's 40 µA, by 0.8 µA, and the worst
crossing of the table leaves 11.5 µA of the 60 µA row. Fast transistors at
125 °C and the top of the supply draw more, because the start-up device then
conducts. Before 5a65a00 the sizer's sizes drew
36.9 and 45.5 µA in all, and the first sizes 0.1 to 0.2 µA less than that. These
are operating points on the schematic. The sign-off figure of the ``i_active``
row comes from the integrator bench on the extracted top cell, with the clocked
load.