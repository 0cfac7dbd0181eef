import math
from pathlib import Path

import pytest

from easystart_sizer import cli, compare, folded, kit
from easystart_sizer.spec import load_spec

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ota1.limits.toml"
TOLERANCES = {"gain_db": ("difference", 3.0), "ft_mhz": ("fraction", 0.20)}


def rows(predicted, simulated):
    return compare.compare("tt_1v20_27c", predicted, simulated, TOLERANCES)


@pytest.mark.parametrize("gain, met", [(72.99, True), (73.01, False), (66.99, False), (67.01, True)])
def test_difference_just_past_its_limit_misses(gain, met):
    result = rows({"gain_db": gain, "ft_mhz": 50.0}, {"gain_db": 70.0, "ft_mhz": 50.0})
    assert result[0][-1] is met


@pytest.mark.parametrize("ft, met", [(59.9, True), (60.1, False), (40.1, True), (39.9, False)])
def test_fraction_just_past_its_limit_misses(ft, met):
    result = rows({"gain_db": 70.0, "ft_mhz": ft}, {"gain_db": 70.0, "ft_mhz": 50.0})
    assert result[1][-1] is met


def test_prediction_and_simulation_are_not_swapped():
    # a prediction 25% above the simulation misses, and so does one 20% below a simulation 25% above it
    assert not rows({"gain_db": 70.0, "ft_mhz": 62.5}, {"gain_db": 70.0, "ft_mhz": 50.0})[1][-1]
    assert rows({"gain_db": 70.0, "ft_mhz": 50.0}, {"gain_db": 70.0, "ft_mhz": 62.5})[1][4] == pytest.approx(-0.2)


@pytest.mark.parametrize("predicted, simulated, message", [
    ({"gain_db": 70.0}, {"gain_db": 70.0, "ft_mhz": 50.0}, r"the sizer predicted no ft_mhz"),
    ({"gain_db": 70.0, "ft_mhz": 50.0}, {"gain_db": 70.0}, r"the bench printed no ft_mhz"),
    ({"gain_db": 70.0, "ft_mhz": 50.0}, {"gain_db": math.nan, "ft_mhz": 50.0}, r"simulated gain_db: not a number"),
    ({"gain_db": "70", "ft_mhz": 50.0}, {"gain_db": 70.0, "ft_mhz": 50.0}, r"predicted gain_db: not a number"),
    ({"gain_db": 70.0, "ft_mhz": 50.0}, {"gain_db": 70.0, "ft_mhz": 0.0}, r"simulated ft_mhz is 0"),
])
def test_missing_or_garbled_figure_fails(predicted, simulated, message):
    with pytest.raises(compare.CompareError, match=message):
        rows(predicted, simulated)


def test_margin_that_core_op_did_not_print_fails():
    with pytest.raises(compare.CompareError, match=r"core_op printed no margin_mncasn_mv"):
        compare.margin_rows("ss_1v08_m40c", {"mncasn": 80.0}, {"margin_mptail_mv": 200.0})


# outp at the top of the output range
RANGE_END = {"out_cm_v": 0.571, "margins_mv": {"mpcasp": -157.0, "mncasn": -44.0}}
PRINTED = {"range_out_cm_v": 0.575, "range_margin_mpcasp_mv": -150.0, "range_margin_mncasn_mv": -39.0}


@pytest.mark.parametrize("simulated, met", [(-137.01, True), (-136.99, False), (-176.99, True), (-177.01, False)])
def test_range_end_margin_just_past_its_limit_misses(simulated, met):
    result = compare.range_rows("ss_1v08_125c", RANGE_END, dict(PRINTED, range_margin_mpcasp_mv=simulated))
    assert {row[1]: row[-1] for row in result}["range end margin mpcasp (mV)"] is met


@pytest.mark.parametrize("cm, met", [(0.5859, True), (0.5861, False), (0.5561, True), (0.5559, False)])
def test_range_end_common_mode_just_past_its_limit_misses(cm, met):
    result = compare.range_rows("ss_1v08_125c", RANGE_END, dict(PRINTED, range_out_cm_v=cm))
    assert result[0][1] == "range end out_cm_v" and result[0][-1] is met


@pytest.mark.parametrize("predicted, simulated, message", [
    (RANGE_END, {"range_out_cm_v": 0.575, "range_margin_mpcasp_mv": -150.0}, r"core_op printed no range_margin_mncasn"),
    (RANGE_END, {"range_margin_mpcasp_mv": -150.0, "range_margin_mncasn_mv": -39.0}, r"printed no range_out_cm_v"),
    ({"margins_mv": {"mpcasp": -157.0}}, PRINTED, r"range end has no out_cm_v"),
    (dict(RANGE_END, out_cm_v="0.57"), PRINTED, r"predicted out_cm_v: not a number"),
])
def test_range_end_missing_or_garbled_fails(predicted, simulated, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.range_rows("ss_1v08_125c", predicted, simulated)


def test_range_end_without_an_operating_point_gives_no_rows():
    assert compare.range_rows("ss_1v08_m40c", {"error": "ota1_core.mncmob: vgs below the peak"}, PRINTED) == []


def test_range_ends_that_the_sizer_never_solved_fail():
    ends = {"ss_1v08_m40c": {"outp_high": {"error": "no operating point"}}}
    with pytest.raises(compare.CompareError, match=r"solved no end of the output range"):
        compare.range_end_rows(ends, ["ss_1v08_m40c"], {"core_op_ss_1v08_m40c": PRINTED}, "sizes/ota1.toml")


def test_range_end_missing_at_a_headroom_corner_fails():
    ends = {"ss_1v08_125c": {"outp_high": RANGE_END}}
    with pytest.raises(compare.CompareError, match=r"no range end outp_high at ss_1v08_m40c"):
        compare.range_end_rows(ends, ["ss_1v08_125c", "ss_1v08_m40c"], {"core_op_ss_1v08_125c": PRINTED}, "sizes")


GROUPS = {"cmfb_pair": {"devices": ["mncmoa", "mncmob"], "designed_ua": 0.875}}
OFF_END = {"error": "ota1_core.mncmob: vgs below the peak", "off": "mncmob"}


@pytest.mark.parametrize("current, met", [(0.0874, True), (0.0876, False)])
def test_device_off_at_the_range_end_just_past_its_limit(current, met):
    result = compare.range_rows("ss_1v08_125c", OFF_END, {"range_id_mncmob_ua": current}, GROUPS)
    assert len(result) == 1
    assert result[0][1] == "range end mncmob off (uA)"
    assert result[0][3] == current and result[0][-1] is met


@pytest.mark.parametrize("simulated, groups, message", [
    ({}, GROUPS, r"core_op printed no range_id_mncmob_ua"),
    ({"range_id_mncmob_ua": "low"}, GROUPS, r"not a number"),
    ({"range_id_mncmob_ua": 0.01}, {"cmfb_pair": {"devices": ["mncmoa"], "designed_ua": 0.875}}, r"no designed current"),
    ({"range_id_mncmob_ua": 0.01}, None, r"no designed current for mncmob"),
])
def test_device_off_missing_or_garbled_fails(simulated, groups, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.range_rows("ss_1v08_125c", OFF_END, simulated, groups)


def test_range_ends_with_a_device_off_are_compared():
    ends = {"ss_1v08_m40c": {"outp_high": OFF_END}, "ss_1v08_125c": {"outp_high": OFF_END}}
    printed = {"core_op_ss_1v08_m40c": {"range_id_mncmob_ua": 0.2}, "core_op_ss_1v08_125c": {"range_id_mncmob_ua": 0.02}}
    rows = compare.range_end_rows(ends, ["ss_1v08_m40c", "ss_1v08_125c"], printed, "sizes", GROUPS)
    assert [row[-1] for row in rows] == [False, True]


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(Exception, match=r"no such sizes file"):
        compare.run(tmp_path / "ota1.toml", limits=LIMITS)


def test_integrator_load_against_a_hand_calculation():
    spec = load_spec(LIMITS)
    typical, light = folded.integrator_load(spec.corner("tt_1v20_27c"))
    assert typical == pytest.approx(40e-15 + 1.1e-12 * 550e-15 / 1.65e-12, rel=1e-9)
    assert light == pytest.approx(40e-15, rel=1e-9)

    # worst-case passives scale the plate part of every cap_cmim by 1.1, not the edge part
    slow, _ = folded.integrator_load(spec.corner("ss_1v08_125c"))
    assert 1.095 < slow / typical < 1.1


def test_cap_cmim_side_against_a_hand_calculation():
    side = kit.cmim_side_um(550e-15)
    assert 1.5e-15 * side**2 + 4 * 40e-18 * side == pytest.approx(550e-15, rel=1e-9)
    assert kit.cmim_capacitance(550e-15, "cap_bcs") == pytest.approx(0.9 * 1.5e-15 * side**2 + 0.16e-15 * side)


def test_unknown_cap_corner_fails():
    with pytest.raises(kit.KitError, match=r"no section cap_nokit"):
        kit.cmim_constants("cap_nokit")


def write_logs(folder, **logs):
    for bench, text in logs.items():
        path = folder / "spec" / bench / "tt_1v20_27c" / "run.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            path.write_text(text)


def balanced_logs(folder, ac_cm=0.632, integrator_cm=0.632, ac_gain=73.1, swing_gain=73.1, swing_cm=0.632,
                  recovery=55.0, estimate=55.0):
    write_logs(
        folder,
        ac=f"out_cm_v = {ac_cm}\ngain_db             =  {ac_gain} at=  1.00000e+00\n",
        integrator=f"out_cm_v            =  {integrator_cm} from=  4.5e-07 to=  5.0e-07\nout_cm_v = {integrator_cm}\n",
        swing=(
            f"out_cm_0_v = {swing_cm}\ngain_db = {swing_gain}\ngain_0_db = {swing_gain}\n"
            f"out_cm_1_v = 0.7\ngain_db = 30.0\ngain_1_db = 30.0\n"
        ),
        recovery=f"cm_loop_mhz = 13.3\nrecovery_estimate_ns = {estimate}\n",
    )
    # the recovery times come from the bench's post script
    (folder / "spec" / "recovery" / "tt_1v20_27c" / "post.log").write_text(
        f"recovery_ns = 80.0\nrecovery_1_ns = 80.0\nrecovery_2_ns = {recovery}\n"
    )


def agreement(folder, figure):
    rows = {row[1]: row for row in compare.bench_agreement(folder)}
    return rows[figure]


AC_CM = ("out_cm_v, ac against integrator", "ac_cm", "integrator_cm")
SWING_GAIN = ("gain_db, swing against ac", "swing_gain", "ac_gain")
SWING_CM = ("out_cm_v, swing against integrator", "swing_cm", "integrator_cm")
RECOVERY = ("recovery: recovery_2_ns against recovery_estimate_ns", "recovery", "estimate")


@pytest.mark.parametrize("pair, value, reference, met", [
    (AC_CM, 0.6419, 0.6320, True), (AC_CM, 0.6320, 0.6419, True),
    (AC_CM, 0.6421, 0.6320, False), (AC_CM, 0.6320, 0.6421, False),
    (SWING_GAIN, 73.59, 73.1, True), (SWING_GAIN, 72.61, 73.1, True),
    (SWING_GAIN, 73.61, 73.1, False), (SWING_GAIN, 72.59, 73.1, False),
    (SWING_CM, 0.6419, 0.6320, True), (SWING_CM, 0.6221, 0.6320, True),
    (SWING_CM, 0.6421, 0.6320, False), (SWING_CM, 0.6219, 0.6320, False),
    (RECOVERY, 64.9, 50.0, True), (RECOVERY, 35.1, 50.0, True),
    (RECOVERY, 65.1, 50.0, False), (RECOVERY, 34.9, 50.0, False),
])
def test_agreement_just_past_its_tolerance(tmp_path, pair, value, reference, met):
    figure, value_key, reference_key = pair
    balanced_logs(tmp_path, **{value_key: value, reference_key: reference})
    row = agreement(tmp_path, figure)
    assert row[2:4] == (value, reference)
    assert row[-1] is met


def test_swing_gain_is_read_with_balanced_outputs(tmp_path):
    # the swing log prints gain_db once a side; only gain_0_db is the balanced one
    balanced_logs(tmp_path, ac_gain=73.1, swing_gain=73.2)
    assert agreement(tmp_path, "gain_db, swing against ac")[2] == 73.2


@pytest.mark.parametrize("logs, message", [
    ({"ac": None}, r"ac/tt_1v20_27c/run.log: no such run log"),
    ({"swing": None}, r"swing/tt_1v20_27c/run.log: no such run log"),
    ({"ac": "gain_db = 73\n"}, r"ac/tt_1v20_27c/run.log: printed no out_cm_v"),
    ({"ac": "out_cm_v = 0.63\n"}, r"printed no gain_db"),
    ({"swing": "out_cm_0_v = 0.63\ngain_db = 73\n"}, r"printed no gain_0_db"),
    ({"swing": "gain_0_db = 73\n"}, r"printed no out_cm_0_v"),
    ({"ac": "out_cm_v = high\ngain_db = 73\n"}, r"out_cm_v is not a number"),
    ({"integrator": "out_cm_v = 0.63\nout_cm_v = 0.61\n"}, r"printed as both"),
    ({"swing": "out_cm_0_v = 0.63\ngain_0_db = nan\n"}, r"not a number"),
    ({"recovery": "cm_loop_mhz = 13.3\n"}, r"printed no recovery_estimate_ns"),
    ({"recovery": "recovery_estimate_ns = -5\n"}, r"recovery_estimate_ns of -5 is not positive"),
    ({"recovery post": "recovery_ns = 80\n"}, r"printed no recovery_2_ns"),
    ({"recovery post": None}, r"printed no recovery_2_ns"),
])
def test_agreement_with_a_missing_or_garbled_log_fails(tmp_path, logs, message):
    balanced_logs(tmp_path)
    for bench, text in logs.items():
        bench, _, post = bench.partition(" ")
        path = tmp_path / "spec" / bench / "tt_1v20_27c" / ("post.log" if post else "run.log")
        if text is None:
            path.unlink()
        else:
            path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.bench_agreement(tmp_path)


def test_agreement_command_fails_on_a_miss(tmp_path, capsys):
    balanced_logs(tmp_path, swing_gain=74.0)
    assert cli.main(["agreement", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "MISS" in captured.out
    assert "1 of 4 figures" in captured.err
    balanced_logs(tmp_path)
    assert cli.main(["agreement", str(tmp_path)]) == 0


# range ends against core_swing: side 1 holds outp low, side 2 high
SWING_ENDS = {
    "outp_high": {"out_cm_v": 0.543, "gain_db": 62.0, "cm_shift_mv": 2.7, "margins_mv": {"mpcmp": 30.0}},
    "outp_low": {"out_cm_v": 0.543, "gain_db": 61.0, "cm_shift_mv": 2.7, "margins_mv": {"mpcmn": 30.0}},
}
SWING_PRINTED = {
    "out_diff_1_v": -0.4, "gain_1_db": 61.0, "cm_shift_1_mv": 0.6,
    "out_diff_2_v": 0.4, "gain_2_db": 62.0, "cm_shift_2_mv": 0.6,
}


@pytest.mark.parametrize("gain, met", [(58.99, False), (59.01, True)])
def test_range_end_gain_against_core_swing_just_past_its_limit(gain, met):
    result = compare.swing_rows("ss_1v08_125c", SWING_ENDS, dict(SWING_PRINTED, gain_2_db=gain))
    row = next(row for row in result if row[1] == "range end outp_high gain_db")
    assert row[2:4] == (62.0, gain) and row[-1] is met
    assert all(row[-1] for row in result if row[1] != "range end outp_high gain_db")


@pytest.mark.parametrize("shift, met", [(-7.31, False), (-7.29, True)])
def test_range_end_common_mode_against_core_swing_just_past_its_limit(shift, met):
    result = compare.swing_rows("ss_1v08_125c", SWING_ENDS, dict(SWING_PRINTED, cm_shift_1_mv=shift))
    row = next(row for row in result if row[1] == "range end outp_low cm_shift_mv")
    assert row[-1] is met


@pytest.mark.parametrize("change, message", [
    ({"out_diff_1_v": 0.4}, r"side 1 holds outp - outn at 0\.4 V, not at outp_low"),
    ({"gain_2_db": None}, r"core_swing printed no gain_2_db"),
    ({"out_diff_2_v": None}, r"core_swing printed no out_diff_2_v"),
])
def test_core_swing_sides_that_do_not_match_fail(change, message):
    printed = {key: value for key, value in dict(SWING_PRINTED, **change).items() if value is not None}
    with pytest.raises(compare.CompareError, match=message):
        compare.swing_rows("ss_1v08_125c", SWING_ENDS, printed)


def test_swing_corner_is_the_first_with_both_ends_solved():
    ends = {"ss_1v08_m40c": {"outp_high": SWING_ENDS["outp_high"], "outp_low": OFF_END}, "ss_1v08_125c": SWING_ENDS}
    assert compare.swing_corner(ends, ["ss_1v08_m40c", "ss_1v08_125c"]) == "ss_1v08_125c"


def test_range_ends_that_never_solve_give_no_swing_rows():
    ends = {"ss_1v08_m40c": {"outp_high": OFF_END, "outp_low": OFF_END}}
    assert compare.swing_corner(ends, ["ss_1v08_m40c"]) is None
    assert compare.swing_end_rows(ends, ["ss_1v08_m40c"], load_spec(LIMITS)) == []
