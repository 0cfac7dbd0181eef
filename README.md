# easystart-sizer

easystart-sizer sizes duty-cycled analog blocks for the IHP SG13G2 process at 1.2 V by the gm/ID method. It builds its own gm/ID tables of one 2 µm finger from ngspice sweeps over the kit's corners. From a design file it writes each cell's SPICE netlist, the Magic Tcl that draws its layout with the kit's device generators, and the testbenches that characterise it. The first block is ota1, the first-integrator OTA of a second-order incremental modulator together with its switchable bias generator, which is powered down between conversions.

## Setting up

The machine needs Python 3.11, Magic, ngspice, KLayout and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). Install the package with its test extra:

    python3.11 -m pip install -e ".[test]"

Then

    make          # views, layout and sign-off of the default design, design/ota1.toml
    make test     # the ci tables, unit tests and the document check, then fresh views, the layout and the sign-off run

`make tables` sweeps the table set that CI needs into `build/tables/` (`easystart-sizer tables --corners ci`), and `make tables TABLE_CORNERS=default` sweeps every corner. `make charts` draws the design charts of `doc/gmid.rst` from the default set. `make views` rewrites the committed netlists, layout scripts and benches from the design file. `make gen` writes the same views into `build/gen/` (`easystart-sizer views design/ota1.toml --out build/gen`), and the sign-off run compares them with the committed ones, so a committed view that no longer follows the design file fails there. `make docs` renders `doc/*.rst` with docutils and fails on any warning. `make layout` runs Magic in batch on the committed scripts and writes `build/gds/*.gds`. `make study` runs the single-finger operating points behind the first sizes at the three corners of the specification (`make study-fingers`) and the operating point of the whole block over temperature and resistor corner (`make study-bias`), which `doc/bias_gen.rst` quotes.

## Sign-off

The project needs `signoff`, a sign-off command installed on the machine. `make test` runs `signoff run signoff/ota1.toml`. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. `.ci/run` prints that list at the end of every CI run.

## Layout

| folder | contents |
|---|---|
| `design/` | device sizes of each cell |
| `src/easystart_sizer/` | the package, its Jinja2 templates and the table grid (`tables.toml`) |
| `netlist/`, `layout/`, `benches/` | generated views, committed, first line naming the generator |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design notes of each block, the gm/ID tables and their charts, the design-review table |
| `study/` | ngspice decks behind the design notes, run by `make study` |
| `mk/` | Magic batch script used by `make layout` |
