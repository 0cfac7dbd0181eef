import math
from pathlib import Path

import pytest

from easystart_sizer import compare, folded, kit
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
