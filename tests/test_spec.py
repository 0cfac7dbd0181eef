from pathlib import Path

import pytest

from easystart_sizer.spec import SpecError, block_spec, load_spec

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ota1.limits.toml"


def test_corners_of_the_specification():
    spec = load_spec(LIMITS)
    slow = spec.corner("ss_1v08_125c")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.08, 125.0, "wcs", "wcs")
    assert slow.params["cs"] == 550e-15
    assert slow.table == "ss_125c"
    assert spec.typical.name == "tt_1v20_27c"


def test_corner_named_by_process_supply_and_temperature():
    cold = load_spec(LIMITS).corner("ss_1v08_m40c")
    assert (cold.process, cold.vdd, cold.temp, cold.res, cold.cap) == ("ss", 1.08, -40.0, "typ", "typ")
    assert cold.table == "ss_m40c"
    assert cold.params["cl"] == 40e-15


@pytest.mark.parametrize("name, message", [
    ("ss_108_m40c", r"no corner ss_108_m40c"),
    ("xx_1v08_27c", r"unknown process xx"),
])
def test_unknown_corner_name_fails(name, message):
    with pytest.raises(SpecError, match=message):
        load_spec(LIMITS).corner(name)


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n", r"corner tt: missing vdd"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\ncap = \"nokit\"\n", r"unknown cap corner nokit"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27\n", r"corner tt: could not convert"),
    ("kind = \"analog\"\n", r"no corners"),
    ("[[corner]\n", r"limits\.toml: "),
])
def test_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SpecError, match=message):
        load_spec(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpecError, match=r"no such limits file"):
        load_spec(tmp_path / "ota1.limits.toml")


def test_block_spec_defaults_to_the_blocks_limits(monkeypatch, tmp_path):
    monkeypatch.chdir(LIMITS.parents[1])
    assert "tt_1v20_27c" in block_spec("design/ota1.toml").corners
    with pytest.raises(SpecError, match=r"signoff/nokit\.limits\.toml: no such limits file"):
        block_spec(tmp_path / "nokit.toml")
