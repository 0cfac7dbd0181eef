# easystart-sizer

easystart-sizer sizes duty-cycled analog blocks for the IHP SG13G2 process at 1.2 V by the gm/ID method. It builds its own gm/ID tables of one 2 µm finger from ngspice sweeps over the kit's corners. A design file states the designer's choices for each group of devices (a bias line, a gm/ID or a current density, a branch current), and the sizer turns them into whole fingers, predicts the figures and checks every device's headroom. From the sizes it writes each cell's SPICE netlist, the Magic Tcl that draws its layout with the kit's device generators, and the testbenches that characterise it. The first block is ota1, the first-integrator OTA of a second-order incremental modulator together with its switchable bias generator, which is powered down between conversions.

## Setting up

The machine needs Python 3.11, Magic, ngspice, KLayout and the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`). Install the package with its test extra, at the exact versions that CI installs (`constraints.txt`):

    python3.11 -m pip install -c constraints.txt -e ".[test]"

`tests/test_pins.py` fails when an installed version differs from its pin, so a new release of numpy or spicelib cannot move a table or a figure unseen.

Then

    make          # sizes, views, layout and sign-off of the default design, design/ota1.toml
    make test     # the tables the sizer reads, unit tests, the document check, the sizer against the schematic, then the layout and the sign-off run

`make tables` sweeps the corners that sizing the design reads into `build/tables/` (`easystart-sizer tables --design design/ota1.toml`), and `make tables TABLE_CORNERS=default` sweeps every corner. `make charts` draws the design charts of `doc/gmid.rst` from the default set. `make views` runs `easystart-sizer size design/ota1.toml`, which writes `sizes/ota1.toml`, and then rewrites the committed netlists, layout scripts and benches from it (`easystart-sizer views sizes/ota1.toml`). `make gen` writes the sizes and views into `build/gen/`, and the sign-off run compares them with the committed ones, so a committed file that no longer follows the design file and the tables fails there. `make compare` simulates the core benches on the schematic through spicelib at the predicted corners and fails where the sizer's predicted gain, ft, poles, phase margins, currents or margins lie outside their tolerances, or where a device that the sizer finds off at the end of the output range carries current on the schematic (`easystart-sizer compare`). `make docs` renders `doc/*.rst` with docutils and fails on any warning. `make layout` runs Magic in batch on the committed scripts and writes `build/gds/*.gds`. `make study` runs the single-finger operating points behind the first sizes at the three corners of the specification (`make study-fingers`) and the operating point of the whole block over temperature and resistor corner (`make study-bias`), which `doc/bias_gen.rst` quotes. It also runs the behavioural model of the modulator loop (`make study-modulator`, `easystart-sizer modulator design/modulator.toml`), whose report of the first integrator's output range `doc/ota1.rst` quotes, the first attempts at holding the core's gain over that range on the schematic (`make study-swing`), recorded under `study/swing/`, and the fourth, a CMFB with shifted inputs on the schematic of the whole block (`make study-cmfb`), recorded under `study/cmfb/`. `make study-cmfb5` takes the fifth, that core as the design file `study/cmfb/design_5.toml`, through the sizer, the views and the layout into `build/study/cmfb5/` and runs the layout checks and every bench on its extraction (about half an hour on eight cores). `make study-cmloop` runs the sixth, hand variants of that core's common-mode loop written by `study/cmfb/cmloop.txt`, on the schematic: the `recovery`, `integrator` and `ac` benches for each, and every bench for the variants that the Makefile names in `CMLOOP_FULL` (about six minutes on six cores). `make study-cmfb7` takes the seventh, a one-stage common-mode loop whose `cmc` diode a replica of one folding node biases (`study/cmfb/design_7.toml`, the sizer's `cmfb = "shifted_replica"`), through the sizer, the views and the layout into `build/study/cmfb7/` and runs the layout checks and every bench on its extraction; before the core benches got their 1 pS shunt, those benches fell back to ngspice's transient operating point on that extraction, and the target took well over half an hour. `make study-cmfb8` does the same for the eighth, that loop with shorter booster mirrors and the CMFB mirror beside the `cmc` diode (`study/cmfb/design_8.toml`). `make study-hot` runs the `integrator` bench on the extracted top at ss with best-case resistors and capacitors, 1.08 V and 125 °C, a corner of the study's own in `study/hot/corner.toml`, at the corner and over 20 mismatch samples.

## Sign-off

The project needs `signoff`, a sign-off command installed on the machine. `make test` runs `signoff run signoff/ota1.toml` and then `easystart-sizer agreement`, which reads that run at tt. It fails when the output common mode of the `ac` bench or of the `swing` bench with balanced outputs lies more than 10 mV from the `integrator` bench's, or when the `swing` bench's gain with balanced outputs lies more than 0.5 dB from the `ac` bench's, since both run the same circuit, or when the `recovery` bench's push down at tt returns more than 30% faster or slower than its own estimate from the common-mode loop's unity gain. `make solver` then reruns the sign-off run's `integrator` deck at tt with ngspice's default solver in place of KLU, which the sign-off configuration sets, and fails when a printed figure or a step waveform differs by more than the precision the design notes print it at (`easystart-sizer solver`). The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason. `.ci/run` prints that list at the end of every CI run.

## Layout

| folder | contents |
|---|---|
| `design/` | the designer's choices for each table-sized cell, and the drawn devices of the others |
| `sizes/` | every device's size as the sizer chose it, with its predictions, its headroom and the ends of the output range, generated and committed |
| `src/easystart_sizer/` | the package, its Jinja2 templates and the table grid (`tables.toml`) |
| `netlist/`, `layout/`, `benches/` | generated views, committed, first line naming the generator |
| `signoff/` | sign-off configuration, the locked limits and the open items |
| `doc/` | design notes of each block, the gm/ID tables and their charts, the design-review table |
| `study/` | ngspice decks behind the design notes, run by `make study` |
| `mk/` | Magic batch script used by `make layout` |
