import copy
from pathlib import Path

import numpy as np
import pytest

from easystart_sizer import folded, render, sizing
from easystart_sizer.lookup import Lookup
from easystart_sizer.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "ota1_nmos_booster.toml"


@pytest.fixture(scope="module")
def circuit(design_tables):
    design = render.load_design(CASE)
    choices = sizing.CellChoices("ota1_core", design["ota1_core"])
    sizer = sizing.Sizer(Lookup(design_tables), load_spec(ROOT / "signoff" / "ota1.limits.toml"), choices)
    fingers, _, _ = sizer.size()
    return sizer.model(fingers), sizer


def test_missing_size_is_named(circuit):
    model, _ = circuit
    sizes = dict(model.sizes)
    del sizes["mpcasn"]
    with pytest.raises(folded.SolveError, match=r"no size for mpcasn"):
        folded.FoldedCascode(model.lookup, sizes, model.lines, model.vcmi)


def test_missing_line_is_named(circuit):
    model, _ = circuit
    lines = dict(model.lines)
    del lines["pcas"]
    with pytest.raises(folded.SolveError, match=r"no bias line pcas"):
        folded.FoldedCascode(model.lookup, model.sizes, lines, model.vcmi)


def test_sources_that_leave_the_cmfb_nothing_fail(circuit):
    model, sizer = circuit
    sizes = copy.deepcopy(model.sizes)
    for name in ("mpsrcn", "mpsrcp"):
        sizes[name] = (sizes[name][0], sizes[name][1], 12)
    heavy = folded.FoldedCascode(model.lookup, sizes, model.lines, model.vcmi)
    with pytest.raises(folded.SolveError, match=r"the CMFB cannot balance the outputs"):
        heavy.operating_point(sizer.corner)


def test_swing_moves_the_outputs_apart(circuit):
    model, sizer = circuit
    point = model.operating_point(sizer.corner, 0.02)
    nodes = point.nodes
    assert nodes["outp"] - nodes["outn"] == pytest.approx(0.04)
    assert nodes["topp"] > nodes["topn"]


def test_crossing_on_log_axes():
    frequency = np.array([1.0, 10.0, 100.0])
    assert folded.crossing(frequency, np.array([100.0, 10.0, 0.1]), 1.0) == pytest.approx(10 ** 1.5)
    assert folded.crossing(frequency, np.array([100.0, 10.0, 2.0]), 1.0) is None
    assert folded.crossing(frequency, np.array([0.5, 0.2, 0.1]), 1.0) is None


def test_device_under_its_table_is_named_off(circuit):
    model, sizer = circuit
    corner = sizer.named_corner("ss_1v08_125c", "test")
    # where the sizer stops at the top of the output range (sizes file, range_ends at ss_1v08_125c)
    with pytest.raises(folded.SolveError) as caught:
        model.at_vgs(model.device("mncmob"), corner, 0.019, 0.442, 0.215)
    assert caught.value.off == "mncmob"


def test_device_outside_its_table_otherwise_is_not_named_off(circuit):
    model, sizer = circuit
    corner = sizer.named_corner("ss_1v08_125c", "test")
    with pytest.raises(folded.SolveError) as caught:
        model.at_vgs(model.device("mncmob"), corner, 2.0, 0.3, 0.0)
    assert caught.value.off is None
