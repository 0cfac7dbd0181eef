import tomllib
from pathlib import Path

import pytest

from easystart_sizer import pins

ROOT = Path(__file__).resolve().parents[1]
CONSTRAINTS = ROOT / "constraints.txt"


def test_installed_versions_are_the_pinned_ones():
    assert pins.mismatches(pins.read_pins(CONSTRAINTS), pins.installed_versions()) == []


def test_every_requirement_of_the_project_is_pinned():
    with open(ROOT / "pyproject.toml", "rb") as handle:
        project = tomllib.load(handle)["project"]
    requirements = project["dependencies"] + [name for extra in project["optional-dependencies"].values() for name in extra]
    assert pins.unpinned(requirements, pins.read_pins(CONSTRAINTS)) == []


def test_version_just_off_its_pin_is_reported():
    pinned = {"numpy": "2.4.6", "jinja2": "3.1.6"}
    assert pins.mismatches(pinned, {"numpy": "2.4.7", "jinja2": "3.1.6"}) == [("numpy", "2.4.6", "2.4.7")]
    assert pins.mismatches(pinned, {"numpy": "2.4.6", "jinja2": "3.1.5"}) == [("jinja2", "3.1.6", "3.1.5")]
    assert pins.mismatches(pinned, {"numpy": "2.4.6", "jinja2": "3.1.6"}) == []


def test_pinned_package_that_is_not_installed_is_reported():
    assert pins.mismatches({"spicelib": "1.6.4"}, {"numpy": "2.4.6"}) == [("spicelib", "1.6.4", None)]


def test_names_are_compared_in_canonical_form(tmp_path):
    path = tmp_path / "constraints.txt"
    path.write_text("# note\nJinja2==3.1.6\npython_dateutil==4.0.0  # a note after a pin\n\n")
    assert pins.read_pins(path) == {"jinja2": "3.1.6", "python-dateutil": "4.0.0"}
    assert pins.unpinned(["jinja2", "Python.Dateutil", "numpy>=2"], pins.read_pins(path)) == ["numpy"]


@pytest.mark.parametrize("text, message", [
    ("numpy>=2.4\n", r":1: not an exact pin"),
    ("jinja2==3.1.6\nnumpy\n", r":2: not an exact pin"),
    ("==2.4.6\n", r":1: not an exact pin"),
    ("numpy==\n", r":1: not an exact pin"),
    ("numpy==2.4.6\nNumPy==2.4.6\n", r":2: numpy is pinned twice"),
    ("# nothing but a note\n", r"pins nothing"),
])
def test_garbled_constraints_fail(tmp_path, text, message):
    path = tmp_path / "constraints.txt"
    path.write_text(text)
    with pytest.raises(pins.PinError, match=message):
        pins.read_pins(path)


def test_missing_constraints_file_fails(tmp_path):
    with pytest.raises(pins.PinError, match=r"no such constraints file"):
        pins.read_pins(tmp_path / "constraints.txt")
