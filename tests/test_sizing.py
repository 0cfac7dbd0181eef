import copy
import math
import tomllib
from pathlib import Path

import pytest

from easystart_sizer import folded, render, sizing, tables
from easystart_sizer.lookup import Lookup
from easystart_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ota1.toml"
LIMITS = ROOT / "signoff" / "ota1.limits.toml"


@pytest.fixture
def design():
    return render.load_design(DESIGN)


def size(design, tables_folder, tmp_path):
    path = tmp_path / "ota1.toml"
    path.write_text(toml_text(design))
    return sizing.size_design(path, tables_folder, LIMITS)


def toml_text(design):
    return "\n".join(sizing.toml_tables(design)) + "\n"


# headroom check
def test_device_just_past_the_margin_fails():
    with pytest.raises(sizing.SizingError, match=r"mpcasp at ss_1v08_125c/outp_high has vds - vdsat of 14\.9 mV"):
        sizing.check_headroom({"ss_1v08_125c/outp_high": {"mpcasp": 0.0149, "mptail": 0.2}}, 0.015)


def test_device_just_inside_the_margin_passes():
    assert sizing.check_headroom({"ss_1v08_125c/vcm": {"mpcasp": 0.0151, "mptail": 0.2}}, 0.015)[1] == "mpcasp"


@pytest.mark.parametrize("first, second", [(0.005, -0.020), (-0.020, 0.005)])
def test_worse_of_two_misses_is_named_in_either_order(first, second):
    cases = {"ss_1v08_m40c/vcm": {"mncasn": first}, "ss_1v08_125c/vcm": {"mpcasn": second}}
    worse = "mncasn" if first < second else "mpcasn"
    with pytest.raises(sizing.SizingError, match=rf"headroom: {worse} at"):
        sizing.check_headroom(cases, 0.015)


def test_case_whose_operating_point_failed_fails():
    error = folded.SolveError("ota1_core.mncmob at ss_1v08_m40c: vgs below the gm/ID peak")
    with pytest.raises(sizing.SizingError, match=r"headroom at ss_1v08_m40c/outp_high: ota1_core\.mncmob"):
        sizing.check_headroom({"ss_1v08_m40c/vcm": {"mncmob": 0.3}, "ss_1v08_m40c/outp_high": error}, 0.015)


@pytest.mark.parametrize("cases", [{}, {"ss_1v08_125c/vcm": {}}])
def test_headroom_without_margins_fails(cases):
    with pytest.raises(sizing.SizingError):
        sizing.check_headroom(cases, 0.015)


# sizing corner
# ends of the output range: reported, not fatal
def test_range_end_just_past_the_margin_is_short():
    short = sizing.range_shortfalls({"ss_1v08_125c/outp_high": {"out_cm_v": 0.55, "margins": {"mpcasp": 0.0149}}}, 0.015)
    assert short == {"ss_1v08_125c/outp_high": [("mpcasp", 0.0149)]}


def test_range_end_just_inside_the_margin_is_not_short():
    assert sizing.range_shortfalls({"ss_1v08_125c/outp_high": {"out_cm_v": 0.55, "margins": {"mpcasp": 0.0151}}}, 0.015) == {}


@pytest.mark.parametrize("first, second", [(-0.157, -0.044), (-0.044, -0.157)])
def test_range_end_lists_the_worse_device_first_in_either_order(first, second):
    margins = {"mpcasp": first, "mncasn": second, "mptail": 0.2}
    short = sizing.range_shortfalls({"ss_1v08_125c/outp_high": {"out_cm_v": 0.57, "margins": margins}}, 0.015)
    names = [device for device, _ in short["ss_1v08_125c/outp_high"]]
    assert names == (["mpcasp", "mncasn"] if first < second else ["mncasn", "mpcasp"])


def test_range_end_without_an_operating_point_keeps_the_error():
    error = folded.SolveError("ota1_core.mncmob at ss_1v08_m40c: vgs below the gm/ID peak")
    short = sizing.range_shortfalls({"ss_1v08_m40c/outp_high": error}, 0.015)
    assert "mncmob" in short["ss_1v08_m40c/outp_high"]


def test_range_end_names_the_device_that_is_off():
    class Choices:
        range, margin = 0.2, 0.015

    off = folded.SolveError("ota1_core.mncmob at ss_1v08_125c: vgs below the gm/ID peak", off="mncmob")
    other = folded.SolveError("ota1_core at ss_1v08_m40c: the operating point does not settle")
    table = sizing.range_table({"ss_1v08_125c/outp_high": off, "ss_1v08_m40c/outp_high": other}, Choices())
    assert table["ss_1v08_125c"]["outp_high"]["off"] == "mncmob"
    assert "off" not in table["ss_1v08_m40c"]["outp_high"]


def test_lookup_under_the_gm_id_peak_says_so(design, design_tables):
    lookup = Lookup(design_tables)
    with pytest.raises(tables.BelowPeakError):
        lookup.at_vgs("sg13_lv_nmos", "tt_27c", 1.0, 0.3, 0.0, 0.0)


@pytest.mark.parametrize("cases", [{}, {"ss_1v08_125c/outp_high": {"out_cm_v": 0.55, "margins": {}}},
                                   {"ss_1v08_125c/outp_high": {"out_cm_v": 0.55}}])
def test_range_end_without_margins_fails(cases):
    with pytest.raises(sizing.SizingError):
        sizing.range_shortfalls(cases, 0.015)


@pytest.mark.parametrize("value, message", [
    (True, r"range_v: not a number above swing_v"), ("0.2", r"range_v: not a number"), (0.02, r"range_v: not a number"),
])
def test_garbled_range_names_the_field(design, value, message):
    design["ota1_core"]["range_v"] = value
    with pytest.raises(sizing.SizingError, match=message):
        sizing.CellChoices("ota1_core", design["ota1_core"])


def test_design_range_covers_the_modulator_range():
    from easystart_sizer import modulator

    model = modulator.load_model(ROOT / "design" / "modulator.toml")
    swing = modulator.side_range(model, modulator.load_loop(model, LIMITS))
    assert 0.19 < swing <= render.load_design(DESIGN)["ota1_core"]["range_v"]


@pytest.mark.parametrize("tt, ss, fails", [(50.0, 40.0, False), (38.0, 40.0, True)])
def test_sizing_corner_must_give_the_least_figure(tt, ss, fails):
    predictions = {
        "tt_1v20_27c": {"gain_db": 73.0, "ft_mhz": tt},
        "ss_1v08_125c": {"gain_db": 68.0, "ft_mhz": ss},
    }
    if fails:
        with pytest.raises(sizing.SizingError, match=r"ft_mhz is least at tt_1v20_27c"):
            sizing.check_sizing_corner(predictions, "ss_1v08_125c")
    else:
        sizing.check_sizing_corner(predictions, "ss_1v08_125c")


def test_prediction_without_a_figure_fails():
    predictions = {"tt_1v20_27c": {"gain_db": 73.0}, "ss_1v08_125c": {"gain_db": 68.0, "ft_mhz": 40.0}}
    with pytest.raises(sizing.SizingError, match=r"tt_1v20_27c has no ft_mhz"):
        sizing.check_sizing_corner(predictions, "ss_1v08_125c")


# branch currents
def test_currents_follow_other_groups():
    groups = {"tail": {"current_ua": 15}, "pair": {"current_ua": "tail / 2"}, "sink": {"current_ua": 14},
              "cascode": {"current_ua": "sink - pair"}}
    currents = sizing.branch_currents("ota1_core", groups)
    assert currents["pair"] == pytest.approx(7.5e-6)
    assert currents["cascode"] == pytest.approx(6.5e-6)


@pytest.mark.parametrize("groups, message", [
    ({"pair": {"current_ua": "tail / 2"}}, r"pair\.current_ua: no group named tail"),
    ({"a": {"current_ua": "b"}, "b": {"current_ua": "a"}}, r"a\.current_ua: refers back to itself"),
    ({"pair": {"current_ua": "2 **"}}, r"pair\.current_ua: cannot read"),
    ({"pair": {"current_ua": "abs(-3)"}}, r"pair\.current_ua: only numbers"),
    ({"tail": {"current_ua": 5}, "pair": {"current_ua": "tail - 6"}}, r"pair\.current_ua: not a positive number"),
    ({"pair": {"current_ua": True}}, r"pair\.current_ua: not a positive number"),
])
def test_garbled_current_names_the_field(groups, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.branch_currents("ota1_core", groups)


# the design file's fields
def test_missing_branch_current_names_the_field(design, design_tables, tmp_path):
    del design["ota1_core"]["groups"]["sink"]["current_ua"]
    with pytest.raises(sizing.SizingError, match=r"ota1_core\.groups\.sink: missing field current_ua"):
        size(design, design_tables, tmp_path)


def test_device_without_tables_names_the_field(design, design_tables, tmp_path):
    design["ota1_core"]["groups"]["pair"]["model"] = "sg13_hv_pmos"
    with pytest.raises(sizing.SizingError, match=r"ota1_core\.groups\.pair\.model: no tables for device sg13_hv_pmos"):
        size(design, design_tables, tmp_path)


def test_length_without_tables_names_the_field(design, design_tables, tmp_path):
    design["ota1_core"]["groups"]["pair"]["l"] = 0.3
    with pytest.raises(sizing.SizingError, match=r"ota1_core\.groups\.pair\.l: .*no length 0\.3 um"):
        size(design, design_tables, tmp_path)


@pytest.mark.parametrize("gm_id", [0.5, 40.0])
def test_gm_id_outside_the_table_names_the_field(design, design_tables, tmp_path, gm_id):
    design["ota1_core"]["groups"]["pair"]["gm_id"] = gm_id
    with pytest.raises(sizing.SizingError, match=rf"ota1_core\.groups\.pair\.gm_id: .*gm/ID {gm_id:g} is outside"):
        size(design, design_tables, tmp_path)


def test_unknown_kit_names_the_field(design, design_tables, tmp_path):
    design["kit"] = "nokit"
    with pytest.raises(sizing.SizingError, match=r"kit: kit nokit: the tool has device models"):
        size(design, design_tables, tmp_path)


@pytest.mark.parametrize("change, message", [
    (lambda groups: groups["pair"].update(line="pbias"), r"pair: needs exactly one of"),
    (lambda groups: groups["pair"].update(width=2), r"pair: unknown key width"),
    (lambda groups: groups["tail"].update(line="vbias"), r"tail\.line: no bias line named 'vbias'"),
    (lambda groups: groups["tail"].update(l=0.5), r"tail\.l: a mirror has its line's l"),
    (lambda groups: groups["steered"].update(mirror="pair2"), r"steered\.mirror: no diode group named 'pair2'"),
    (lambda groups: groups["sink"]["devices"].append("mptail"), r"devices: mptail is sized twice"),
])
def test_garbled_group_names_the_field(design, change, message):
    change(design["ota1_core"]["groups"])
    with pytest.raises(sizing.SizingError, match=message):
        sizing.CellChoices("ota1_core", design["ota1_core"])


def test_drop_below_the_table_names_the_field(design, design_tables, tmp_path):
    design["ota1_core"]["groups"]["header"]["drop_mv"] = 9
    with pytest.raises(sizing.SizingError, match=r"header\.drop_mv: 9 mV is below the table's least vds"):
        size(design, design_tables, tmp_path)


def test_design_that_misses_its_headroom_names_the_device(design, design_tables, tmp_path):
    design["ota1_core"]["margin_mv"] = 30
    with pytest.raises(sizing.SizingError, match=r"headroom: mncas[np] at ss_1v08_m40c/outp_(high|low) has"):
        size(design, design_tables, tmp_path)


# fingers
def test_gm_id_group_rounds_its_fingers_up(design, design_tables):
    spec = load_spec(LIMITS)
    choices = sizing.CellChoices("ota1_core", design["ota1_core"])
    sizer = sizing.Sizer(Lookup(design_tables), spec, choices)
    fingers, _, point = sizer.size()
    pair = choices.groups["pair"]
    finger = sizer.finger_current("pair", pair, point)
    assert fingers["mpinp"] == math.ceil(choices.currents["pair"] / finger)
    assert fingers["mpinp"] - 1 < choices.currents["pair"] / finger <= fingers["mpinp"]

    # one finger's current more than the sizes hold takes one finger more
    choices.currents["pair"] = fingers["mpinp"] * finger * 1.001
    assert sizer.size_groups(point)["mpinp"] == fingers["mpinp"] + 1


def test_table_corners_are_the_grids_ci_set(design):
    grid = tables.load_grid()
    assert set(sizing.table_corners(design, load_spec(LIMITS))) == set(grid.sets["ci"])


def test_sizes_file_reads_back(tmp_path):
    document = {"kit": "ihp-sg13g2", "ota1_core": {"mptail": {"model": "sg13_lv_pmos", "l": 1.0, "nf": 24}},
                "headroom_mv": {"ota1_core": {"ss_1v08_m40c": {"vcm": {"mptail": 198.61234}}}},
                "odd keys": {"with space": [1, 2.5, "x"]}}
    path = sizing.write_sizes(tmp_path / "sizes" / "ota1.toml", document, "# generated for a test")
    read = tomllib.loads(path.read_text())
    assert read["ota1_core"] == document["ota1_core"]
    assert read["headroom_mv"]["ota1_core"]["ss_1v08_m40c"]["vcm"]["mptail"] == 198.6
    assert read["odd keys"]["with space"] == [1, 2.5, "x"]
    assert path.read_text().startswith("# generated for a test\n")


def test_committed_design_holds_no_fingers(design):
    core = copy.deepcopy(design["ota1_core"])
    assert all("nf" not in group for group in core["groups"].values())
    assert all("nf" not in device for device in core["fixed"].values())


# range_check: "stop" turns a range end under the margin into an error, "report" lists it
RANGE_END_SHORT = {"ss_1v08_125c/outp_high": {"out_cm_v": 0.55, "margins": {"mpcmp": 0.0149, "mptail": 0.2}}}


def test_range_end_just_past_the_margin_stops_under_stop():
    with pytest.raises(
        sizing.SizingError, match=r"range end ss_1v08_125c/outp_high: mpcmp has vds - vdsat of 14\.9 mV, under the 15 mV"
    ):
        sizing.judge_range(RANGE_END_SHORT, 0.015, "stop")


def test_range_end_just_past_the_margin_is_reported_under_report():
    assert sizing.judge_range(RANGE_END_SHORT, 0.015, "report") == {"ss_1v08_125c/outp_high": [("mpcmp", 0.0149)]}


def test_range_end_just_inside_the_margin_passes_under_stop():
    inside = {"ss_1v08_125c/outp_high": {"out_cm_v": 0.55, "margins": {"mpcmp": 0.0151}}}
    assert sizing.judge_range(inside, 0.015, "stop") == {}


def test_range_end_without_an_operating_point_stops_under_stop():
    error = folded.SolveError("ota1_core.mncmob at ss_1v08_m40c: vgs below the gm/ID peak", off="mncmob")
    cases = {"ss_1v08_m40c/outp_high": error, "ss_1v08_m40c/outp_low": {"out_cm_v": 0.54, "margins": {"mpcmp": 0.1}}}
    with pytest.raises(sizing.SizingError, match=r"range end ss_1v08_m40c/outp_high: no operating point, mncmob off"):
        sizing.judge_range(cases, 0.015, "stop")
    assert list(sizing.judge_range(cases, 0.015, "report")) == ["ss_1v08_m40c/outp_high"]


@pytest.mark.parametrize("high, low", [(-0.044, 0.005), (0.005, -0.044)])
def test_high_and_low_range_ends_pick_the_same_worst_in_either_order(high, low):
    cases = {
        "ss_1v08_125c/outp_high": {"out_cm_v": 0.55, "margins": {"mncmtob": high, "mptail": 0.2}},
        "ss_1v08_125c/outp_low": {"out_cm_v": 0.55, "margins": {"mncmtoa": low, "mptail": 0.2}},
    }
    case, device = ("outp_high", "mncmtob") if high < low else ("outp_low", "mncmtoa")
    with pytest.raises(sizing.SizingError, match=rf"range end ss_1v08_125c/{case}: {device} has vds - vdsat of -44\.0 mV"):
        sizing.judge_range(cases, 0.015, "stop")
    reversed_cases = dict(reversed(list(cases.items())))
    with pytest.raises(sizing.SizingError, match=rf"range end ss_1v08_125c/{case}: {device} has vds - vdsat of -44\.0 mV"):
        sizing.judge_range(reversed_cases, 0.015, "stop")


# booster and CMFB kinds, and the groups that they need
COMMON_GATE = Path(__file__).parent / "cases" / "ota1_common_gate.toml"


@pytest.fixture
def common_gate_core():
    return render.load_design(COMMON_GATE)["ota1_core"]


def test_common_gate_case_is_accepted(common_gate_core):
    choices = sizing.CellChoices("ota1_core", common_gate_core)
    assert (choices.booster, choices.cmfb, choices.range_check) == ("common_gate", "shifted_mirror", "stop")
    assert choices.common_gate


@pytest.mark.parametrize("field", ["booster", "cmfb", "range_check"])
def test_missing_kind_names_the_field(common_gate_core, design, field):
    for entry in (common_gate_core, design["ota1_core"]):
        broken = copy.deepcopy(entry)
        del broken[field]
        with pytest.raises(sizing.SizingError, match=rf"ota1_core: missing field {field}$"):
            sizing.CellChoices("ota1_core", broken)


@pytest.mark.parametrize("field, value", [("booster", "pmos_follower"), ("cmfb", "resistive"), ("range_check", "warn")])
def test_unknown_kind_names_it(common_gate_core, field, value):
    broken = dict(common_gate_core, **{field: value})
    with pytest.raises(sizing.SizingError, match=rf"ota1_core\.{field}: unknown kind '{value}'"):
        sizing.CellChoices("ota1_core", broken)


def test_unmodelled_pair_of_kinds_names_both(common_gate_core):
    with pytest.raises(sizing.SizingError, match=r"no model solves booster 'common_gate' with cmfb 'diode'"):
        sizing.CellChoices("ota1_core", dict(common_gate_core, cmfb="diode"))


@pytest.mark.parametrize("group, kind", [("booster_mirror", "booster 'common_gate'"), ("vbg_diode", "booster 'common_gate'"),
                                         ("shift", "cmfb 'shifted_mirror'")])
def test_group_that_the_kind_needs_is_named(common_gate_core, group, kind):
    broken = copy.deepcopy(common_gate_core)
    del broken["groups"][group]
    with pytest.raises(sizing.SizingError, match=rf"{kind} needs group {group} "):
        sizing.CellChoices("ota1_core", broken)


def test_fixed_devices_that_the_kind_needs_are_named(common_gate_core):
    broken = copy.deepcopy(common_gate_core)
    del broken["fixed"]["mnbsp"]
    with pytest.raises(sizing.SizingError, match=r"needs group booster_sink \(mnbsn, mnbsp\), and mnbsp is neither sized"):
        sizing.CellChoices("ota1_core", broken)


NMOS_BOOSTER = Path(__file__).parent / "cases" / "ota1_nmos_booster.toml"


def test_nmos_booster_needs_its_fixed_sources():
    broken = copy.deepcopy(render.load_design(NMOS_BOOSTER)["ota1_core"])
    sizing.CellChoices("ota1_core", broken)
    del broken["groups"]["source"]
    broken["groups"]["steered"]["current_ua"] = "cascode"
    with pytest.raises(sizing.SizingError, match=r"booster 'nmos' needs group source"):
        sizing.CellChoices("ota1_core", broken)
