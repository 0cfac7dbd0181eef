import copy
import math
import re
from pathlib import Path

import pytest

from easystart_sizer import render, sizing
from easystart_sizer.lookup import Lookup
from easystart_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota1.toml"
SIZES = ROOT / "sizes" / "ota1.toml"
LIMITS = ROOT / "signoff" / "ota1.limits.toml"
VCMI = 0.3
TYPICAL = "tt_1v20_27c"


@pytest.fixture(scope="module")
def spec():
    return load_spec(LIMITS)


@pytest.fixture(scope="module")
def lookup(design_tables):
    return Lookup(design_tables)


@pytest.fixture
def entry():
    switches = render.load_design(DESIGN)["integrator"]
    return {key: value for key, value in switches.items() if key != "cell"}


@pytest.fixture
def sizes():
    return render.load_design(SIZES, "sizes file")


def series(lookup, spec, entry, name):
    corner = spec.corner(name)
    highest = entry["input_cm"] + spec.typical.params["vfs"] / 2
    return sum(
        sizing.switch_resistance(lookup, entry["model"], corner, entry["l"], corner.vdd, level)
        for level in (highest, VCMI)
    )


def gm_for(lookup, spec, entry, name, ratio):
    """gm of the pair in uS at which the corner needs ratio fingers."""
    return ratio * entry["ron_share"] / series(lookup, spec, entry, name) * 1e6


# fingers at a whole number
@pytest.mark.parametrize("ratio, fingers", [(3.01, 4), (2.99, 3)])
def test_fingers_round_up_past_a_whole_number(lookup, spec, entry, ratio, fingers):
    entry["corners"] = [TYPICAL]
    predictions = {TYPICAL: {"gm_pair_us": gm_for(lookup, spec, entry, TYPICAL, ratio)}}
    assert sizing.size_switches(lookup, spec, entry, VCMI, predictions)["nf"] == fingers


# worst corner
@pytest.mark.parametrize("first, second", [(2.5, 4.5), (4.5, 2.5)])
@pytest.mark.parametrize("corners", [[TYPICAL, "ss_1v08_m40c"], ["ss_1v08_m40c", TYPICAL]])
def test_worst_corner_sets_the_fingers_in_either_order(lookup, spec, entry, first, second, corners):
    ratios = {TYPICAL: first, "ss_1v08_m40c": second}
    entry["corners"] = corners
    predictions = {name: {"gm_pair_us": gm_for(lookup, spec, entry, name, ratio)} for name, ratio in ratios.items()}
    assert sizing.size_switches(lookup, spec, entry, VCMI, predictions)["nf"] == 5


@pytest.mark.parametrize("first, second", [(150.0, 350.0), (350.0, 150.0)])
def test_corner_without_a_prediction_takes_the_greatest_gm(lookup, spec, entry, first, second):
    entry["corners"] = ["ss_1v08_m40c"]
    predictions = {TYPICAL: {"gm_pair_us": first}, "ss_1v08_125c": {"gm_pair_us": second}}
    result = sizing.size_switches(lookup, spec, entry, VCMI, predictions)

    greatest = max(first, second) * 1e-6
    assert result["limit_ohm"]["ss_1v08_m40c"] == pytest.approx(entry["ron_share"] / greatest)
    assert result["nf"] == math.ceil(series(lookup, spec, entry, "ss_1v08_m40c") * greatest / entry["ron_share"])


# on-resistance against ngspice
# ngspice operating points of 2026-12-23 on this machine: ss models, gate at 1.08 V, drain 10 mV above the
# source, one finger w=2u l=0.13u
@pytest.mark.parametrize("name, level, ohms", [
    ("ss_1v08_m40c", 0.3, 1453.3),
    ("ss_1v08_m40c", 0.4, 3732.8),
    ("ss_1v08_125c", 0.3, 1273.8),
    ("ss_1v08_125c", 0.4, 2355.9),
])
def test_switch_resistance_matches_ngspice(lookup, spec, name, level, ohms):
    corner = spec.corner(name)
    assert corner.vdd == 1.08
    resistance = sizing.switch_resistance(lookup, "sg13_lv_nmos", corner, 0.13, corner.vdd, level)
    assert resistance == pytest.approx(ohms, rel=0.02)


# garbled switch entries
GARBLED = [
    *[(lambda entry, key=key: entry.pop(key), rf"integrator: missing field {key}") for key in sorted(sizing.SWITCH_KEYS)],
    (lambda entry: entry.update(width=2), r"integrator: unknown key width"),
    (lambda entry: entry.update(ron_share=0), r"integrator\.ron_share: not a positive number: 0"),
    (lambda entry: entry.update(ron_share="a"), r"integrator\.ron_share: not a positive number: 'a'"),
    (lambda entry: entry.update(corners=[]), r"integrator\.corners: expected a list"),
    (lambda entry: entry.update(corners=TYPICAL), r"integrator\.corners: expected a list"),
    (lambda entry: entry.update(corners=["tt_1v20_99x"]), r"integrator\.corners: .*no corner tt_1v20_99x"),
]


@pytest.mark.parametrize("change, message", GARBLED)
def test_garbled_switch_entry_names_the_field(lookup, spec, entry, change, message):
    change(entry)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size_switches(lookup, spec, entry, VCMI, {TYPICAL: {"gm_pair_us": 160.0}})


@pytest.mark.parametrize("field, value, message", [
    ("l", 0.2, r"integrator\.l: .*no length 0\.2 um"),
    ("model", "sg13_hv_nmos", r"integrator\.model: no tables for device sg13_hv_nmos"),
])
def test_switch_without_tables_names_the_field(lookup, spec, entry, field, value, message):
    entry[field] = value
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size_switches(lookup, spec, entry, VCMI, {TYPICAL: {"gm_pair_us": 160.0}})


def test_corner_that_is_no_name_names_the_field(lookup, spec, entry):
    entry["corners"] = [1]
    with pytest.raises(sizing.SizingError, match=r"integrator\.corners"):
        sizing.size_switches(lookup, spec, entry, VCMI, {TYPICAL: {"gm_pair_us": 160.0}})


@pytest.mark.parametrize("predictions, message", [
    ({}, r"integrator: no predicted gm of the input pair"),
    ({TYPICAL: {"gain_db": 70.0}}, rf"predicted at {TYPICAL}: missing field gm_pair_us"),
])
def test_missing_prediction_fails(lookup, spec, entry, predictions, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.size_switches(lookup, spec, entry, VCMI, predictions)


# held steps of the bench
def test_steps_stay_inside_the_range(spec):
    cases = render.integrator_cases(0.2)
    assert [case["start"] for case in cases] == pytest.approx([0.0, 0.0, 0.4, -0.4, 0.4, -0.4])

    params = spec.typical.params
    for case in cases:
        if case["start"]:
            assert case["drive"] * case["start"] < 0
        end = case["start"] + params["cs"] / params["ci"] * case["drive"] * params["vfs"]
        assert -0.4 - 1e-12 <= end <= 0.4 + 1e-12


# bench data from the sizes file
@pytest.mark.parametrize("change, message", [
    (lambda design: design.pop("integrator"), r"no integrator switches"),
    (lambda design: design["bias"].pop("ota1_core"), r"no bias lines of 'ota1_core'"),
    (lambda design: design["range_ends"]["ota1_core"].pop("range_v"), r"no output range of 'ota1_core'"),
])
def test_bench_data_without_a_table_fails(sizes, change, message):
    design = copy.deepcopy(sizes)
    change(design)
    with pytest.raises(render.DesignError, match=message):
        render.top_bench_data(design, "sizes/ota1.toml")


def test_integrator_bench_has_every_step_and_the_sized_switches(sizes):
    text = render.render_top_bench("integrator", "sizes/ota1.toml", sizes)

    written = re.findall(r"^wrdata (integrator_step_\d+\.txt) ", text, flags=re.MULTILINE)
    assert written == [f"integrator_step_{index}.txt" for index in range(1, 7)]

    switches = [line for line in text.splitlines() if line.startswith("xs")]
    assert len(switches) == 8
    assert all(re.search(rf"\sng={sizes['integrator']['nf']}$", line) for line in switches)


def test_integrator_bench_without_a_sizes_file_fails():
    with pytest.raises(render.DesignError, match=r"needs the sizes file"):
        render.render_top_bench("integrator", "nowhere")
