gm/ID tables
============

The sizer works from tables of one 2 µm finger of ``sg13_lv_nmos`` and
``sg13_lv_pmos``, swept by ngspice over the kit's MOS corner library. A device is
then a whole number of such fingers, so a size taken from a table is a finger
count (``nf = id / (2 µm * id_w)``, rounded up). The tables are build products
under ``build/tables/`` and are never committed.

What a table holds
------------------

``easystart-sizer tables`` writes one file for each device and corner,
``build/tables/{device}_{corner}.npz``. Each quantity is a float32 array over
length, ``vsb``, ``vds`` and ``vgs``, in that order. All voltages and currents
are magnitudes, so the PMOS tables read like the NMOS ones. Only ``gm`` keeps
the model's sign, because gate current turns it negative far below threshold.

.. list-table:: Stored quantities, one finger
   :header-rows: 1
   :widths: 18 14 68

   * - name
     - unit
     - contents
   * - ``id``
     - A
     - drain current
   * - ``gm``, ``gds``, ``gmb``
     - S
     - small-signal conductances
   * - ``cgg``, ``cgd``, ``cgs``
     - F
     - gate row of the capacitance matrix, with the model's gate overlap terms
       (``cgsol``, ``cgdol``) added, because the PSP model reports them apart
   * - ``cdg``, ``cdd``, ``cds``
     - F
     - drain row, ``cdd`` with overlap and drain junction
   * - ``csg``, ``csd``, ``css``
     - F
     - source row, ``css`` with overlap and source junction
   * - ``cjd``, ``cjs``
     - F
     - the drain and source junctions alone
   * - ``cgg_array`` and the other ten
     - F
     - the same capacitances a finger of a ten-finger device
   * - ``vth``, ``vdsat``
     - V
     - threshold and saturation voltage as the model reports them
   * - ``sth``, ``sfl``
     - A²/Hz
     - drain thermal noise density, and flicker noise density at 1 Hz

The matrix follows the model's convention: an entry off the diagonal is minus
the change of one terminal's charge with another terminal's voltage, and the
bulk is the reference. It is not symmetric. For a 2 µm NMOS finger of L 0.5 µm at
tt, ``vgs`` 0.5 V and ``vds`` 0.6 V the model gives an intrinsic ``cdg`` of
2.29 fF against an intrinsic ``cgd`` of 0.03 fF. That difference is the
input pair's feedforward from gate to drain, and the sizer's phase margin with
``cl`` alone read 12° high until the tables carried ``cdg`` (design notes of
ota1).

Each file also carries its metadata: the kit, a kit version, the model library
and section, the temperature, the finger width and the whole grid. The kit
carries no version string, so the version is a hash of the MOS model files and
the PSP model binary. A table built from other model files is refused.

The model puts part of the overlap and junction capacitance at a device's ends.
An operating point at tt, l 0.5 µm, ``vgs`` 0.505 V and ``vds`` 0.175 V gave
2.50 fF of gate overlap for a lone finger but 1.81 fF a finger in an
eight-finger device, and in the first run of the finger test the table's ``ft``
came out 7% low against that device.
So every sweep deck also holds a ten-finger device, and the lookup scales the
capacitances to the finger count that it is given: the share of the ends falls
as one over the finger count. The drain junction is scaled apart, because an
even finger count shares every drain between two fingers, as the ten-finger
device does, while an odd count leaves one unshared drain at an end.

Grid and corners
----------------

.. list-table:: Default grid
   :header-rows: 1
   :widths: 20 80

   * - axis
     - nodes
   * - length
     - 0.13, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.5, 2, 3, 4, 6 and 10 µm
   * - ``vgs``
     - 0 to 1.32 V in 10 mV steps
   * - ``vds``
     - 10 mV to 0.4 V in 10 mV steps, then 0.45 to 1.35 V in 50 mV steps
   * - ``vsb``
     - 0, 0.15, 0.3 and 0.6 V

The fine ``vds`` steps are there because a 1.08 V cascode stack puts its devices
at 0.2 to 0.3 V, where ``gm/gds`` bends too much for a 50 mV grid. The grid
starts at ``vds`` of 10 mV, because at zero the drain current and every ratio
built on it vanish.

A MOS table does not depend on the supply, so one table a process and
temperature serves every supply. The specification's corners map onto three of
them (``tt_1v20_27c`` onto ``tt_27c``, ``ss_1v08_125c`` onto ``ss_125c`` and
``ff_1v32_m40c`` onto ``ff_m40c``), and the lookup accepts either name.

.. list-table:: Corners
   :header-rows: 1
   :widths: 16 18 14 52

   * - corner
     - library section
     - temperature
     - sets
   * - ``tt_27c``
     - ``mos_tt``
     - 27 °C
     - default, ci
   * - ``ss_27c``, ``ff_27c``, ``sf_27c``, ``fs_27c``
     - ``mos_ss`` and so on
     - 27 °C
     - default
   * - ``ss_125c``
     - ``mos_ss``
     - 125 °C
     - default, ci
   * - ``ff_m40c``
     - ``mos_ff``
     - -40 °C
     - default
   * - ``ss_m40c``
     - ``mos_ss``
     - -40 °C
     - default, ci (the headroom check at the slow-cold crossing)
   * - ``ff_125c``, ``tt_m40c``, ``tt_125c``
     - ``mos_ff``, ``mos_tt``
     - 125 °C, -40 °C
     - default

The grid and the sets live in ``src/easystart_sizer/tables.toml``. A test or a
study can pass its own grid file with ``--grid``.

Building
--------

``make tables`` builds the corners that sizing ``design/ota1.toml`` reads
(``easystart-sizer tables --design design/ota1.toml``), which are the ci set,
and ``make tables TABLE_CORNERS=default`` builds everything. A unit test holds
the design's corners equal to the ci set. ``easystart-sizer tables --corners
NAME...`` takes corner names and set names.
It writes one ngspice deck for each device, corner, length and ``vsb``, runs the
decks through spicelib's ``SimRunner`` with one ngspice thread each
(``--jobs`` at a time, by default one a core), and reads each raw file with
spicelib's ``RawRead``. Each deck sweeps ``vgs`` against a step index, and a
behavioural source turns the index into the listed ``vds``, so one ``.dc`` covers
the uneven ``vds`` grid. Each deck runs in its own folder under
``build/tables/runs/``, where its log stays.

A progress line shows the decks done and left. A deck that fails, or a raw file
that cannot be read or does not match the grid, stops the build with the deck's
name. Tables of the chosen corners are removed before the build starts, and a
table is written only once every one of its decks has been read, so a stopped
build leaves no part-built table behind.

Queries
-------

``easystart_sizer.lookup.Lookup`` opens the tables of one folder:

.. code-block:: python

   from easystart_sizer.lookup import Lookup

   tables = Lookup("build/tables")
   point = tables.at_gm_id("sg13_lv_nmos", "ss_1v08_125c", 1.0, 0.25, 0.0, 15, fingers=8)
   point["id_w"], point["ft"], point["gm_gds"], point["vgs"]
   tables.worst("ft", "sg13_lv_nmos", ["tt_27c", "ss_125c", "ff_m40c"], 1.0, 0.25, 0.0, 15)

``at_vgs`` answers at a gate voltage, ``at_gm_id`` at a wanted ``gm/ID`` and
``at_id_w`` at a wanted current density, both on the strong-inversion side of
the ``gm/ID`` peak, and ``vgs_for`` and ``id_w_for`` are the inverse. ``curve`` gives every figure over the ``vgs`` grid.
``gm_id_range`` tells which ``gm/ID`` values a bias can reach. Every answer
holds the stored quantities and ``gm_id``, ``id_w`` (A/m, which is µA/µm),
``ft = gm/(2*pi*cgg)``, ``gm_gds`` and the noise factor ``gamma``.
``worst`` returns the corner's name with its value.

Lengths must be grid nodes. ``id``, the conductances and the noise densities are
interpolated on a log scale, since they are exponential in weak inversion.
Interpolation is linear in ``vgs`` and quadratic through three nodes in ``vds``
and ``vsb``, because ``gm/gds`` bends across the 50 mV ``vds`` nodes and the
threshold bends with ``vsb``.

Each answer must lie above the ``gm/ID`` peak, found by walking down from the
top of the ``vgs`` grid while ``gm/ID`` still rises. Below the peak the drain
current is leakage and gate current, and ``gm`` there is noise at femtoamperes,
which can put the raw ratio far above the thermal limit of ``1/UT``. A query
below the peak
of any table node that it uses, a query off the grid, a length, device or
corner with no table, or a ``gm/ID`` that the device does not reach raises an
error that names the table file and the range. Nothing is extrapolated.

How well the tables agree with ngspice
--------------------------------------

The unit tests build their own small grid (``tests/cases/grid_small.toml``,
default steps, lengths 0.5 and 10 µm, corners tt_27c, ss_125c and ss_m40c)
with the same builder and compare it with ngspice operating points midway
between grid nodes. In the run of 2026-12-22
(``pytest -s -q tests/test_lookup.py tests/test_equations.py``) every point
agreed within 0.15% in ``gm/ID``, ``id_w``, ``gm/gds`` and ``ft``, among them
``vds`` of 0.175 V at ss_125c for both devices. Devices drawn as 3, 8 and 24
fingers of 2 µm agreed within 0.1%, and the drain capacitance of 1, 2, 3, 8 and
11 fingers within 1.6%.

One case is a listed miss. Its test is kept and marked as expected to fail. A
unit test is no item of the sign-off run, so ``signoff/pending`` cannot hold
it, and it is listed here. A 10 µm PMOS at ss_m40c with
``vgs`` of 0.305 V, ``vds`` of 1.025 V and ``vsb`` of 0.45 V read ``gm/gds`` 2.4%
high. The lookup now refuses that point, because it lies below the ``gm/ID``
peak (0.32 V at the 0.3 V ``vsb`` node), so the case fails with an error
instead. No sized device sits there.

Equations
---------

``easystart_sizer.equations`` holds the opamp and noise equations of the thesis
(A Frequency-Scalable 14-bit ADC for Low Power Sensor Applications, Sections
2.2.2, 4.1.1 and 4.2.2). The unit tests set each of the first four against an
ngspice run, and the figures below come from the run named above.

.. list-table:: Equations against ngspice
   :header-rows: 1
   :widths: 28 36 36

   * - equation
     - ngspice run
     - result
   * - ``ft = gm/(2*pi*cout)`` (4.7), ``gm`` from the table
     - ``.ac`` of one NMOS finger (l 0.5 µm, ``gm/ID`` 15) into a 1 pF
       ``cap_cmim``
     - 15.00 MHz against 14.96 MHz
   * - ``io = gm*veff/2`` (4.8)
     - operating point of a 1 µm NMOS at ``vgs`` 0.5 V, ``veff = vgs - vth``
     - 19.7 µA against 21.3 µA
   * - ``slew = io/cout`` (4.9), ``io`` from the table
     - ``.tran`` of a four-finger NMOS current source discharging a 1 pF
       ``cap_cmim`` from 1.0 to 0.6 V
     - 22.51 V/µs against 22.38 V/µs
   * - kT/C for 400 mVpp at 90 dB and 300 K (2.4 to 2.7)
     - ``.noise`` of 1 kΩ and the computed 207.1 pF at 300 K
     - 2.000e-11 V² against 1.999e-11 V²
   * - OSR for 500 fF with 4kT/C (4.2 to 4.4)
     - none, a value of the thesis
     - 1656

Design charts
-------------

The charts were drawn from the default set by ``easystart-sizer charts``
(``make charts``), at ``vds`` of 0.3 V and no body bias. Each line runs from
the device's ``gm/ID`` peak into strong inversion.

.. image:: gmid/nmos_lengths.png
   :alt: sg13_lv_nmos at tt_27c over length

.. image:: gmid/pmos_lengths.png
   :alt: sg13_lv_pmos at tt_27c over length

.. image:: gmid/nmos_corners.png
   :alt: sg13_lv_nmos at 1 µm over corners

.. image:: gmid/pmos_corners.png
   :alt: sg13_lv_pmos at 1 µm over corners

At 0.3 V and 1 µm the NMOS ``gm/gds`` stays near 20 to 25 over the useful
``gm/ID`` range at tt, while the PMOS rises from about 50 to several hundred,
which is why the NMOS cascodes of ``ota1_core`` are gain-boosted.

Benchmark
---------

Both sets were first timed on this machine on 2026-12-22, held to two cores as
in CI, with ``time taskset -c 0,1 easystart-sizer tables --corners SET --jobs 2``.
The last line of each run gives the figures. Since then the tables hold the
whole capacitance matrix, which adds eleven arrays a table. The ci set was
timed again in ``.ci/run`` pinned to two cores (``taskset -c 0,1``), whose
tables stage took 91 s, and it takes 215 MB. The default set was not rebuilt on
two cores since.

.. list-table:: Table build on two cores
   :header-rows: 1

   * - set
     - tables
     - decks
     - points
     - wall time
     - size on disk
   * - ci, full matrix (``.ci/run``)
     - 6
     - 312
     - 2,448,264
     - 91 s
     - 215 MB
   * - ci, first format
     - 6
     - 312
     - 2,448,264
     - 101 s
     - 131 MB
   * - default, first format
     - 22
     - 1144
     - 8,976,968
     - 436 s
     - 479 MB

The ci set fits the 6-minute table stage of the CI budget with room to spare.
A deck costs about 0.6 to 0.7 CPU seconds (177 CPU seconds for the ci set, 791
for the default set, user and system time together). On all eight cores of this
machine (``easystart-sizer tables --corners default``, eight jobs) the default
set took 128 s.
